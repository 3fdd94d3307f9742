model ring table
.end
