gain run in miniature
.end
