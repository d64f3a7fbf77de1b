vgen run in miniature
.end
