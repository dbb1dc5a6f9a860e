* A title line may start with a star
r1 a 0 {r}
.end
