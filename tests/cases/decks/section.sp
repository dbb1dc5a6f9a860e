* One RC section
.subckt section a b
rsection a b 1k
csection b 0 1p
.ends section
