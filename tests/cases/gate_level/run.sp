* stand-in deck for bench/gate_level.py
.param vdd=1.8
.param vrefp=1.2
.include cells.spice
xdut x y en enb rst 0 vdd vrefp 0 lpscdac_s2
.end
