model cell table
.end
