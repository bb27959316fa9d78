aqu::tgate -name lpscdac_s2_attempt1_vdd -wn 4 -wp 46.44 -l 0.15 -finger 4 -well vdd
