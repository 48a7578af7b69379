deck whose second command fails
r1 a 0 1k
v1 a 0 1
.end
