
A deck whose title line is empty
r1 a 0 {r}
.end
