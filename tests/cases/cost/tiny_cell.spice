* stand-in for an extracted cell
.subckt tiny a b
r1 a b 1k
.ends
