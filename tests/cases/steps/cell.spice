* stand-in cell of the step cases
.subckt steps_cell a b
r1 a b 1k
.ends
