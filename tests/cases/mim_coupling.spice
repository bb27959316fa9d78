* stand-in array: 0.8 fF between the groups, 8 pF from each to BOT
.subckt aqu_mimarray BOT A B
Cab A B 0.8f
Ca A BOT 8p
Cb B BOT 8p
.ends
