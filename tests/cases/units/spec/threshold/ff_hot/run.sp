threshold run in miniature
.end
