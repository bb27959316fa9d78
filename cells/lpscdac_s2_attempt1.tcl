aqu::tgate -name lpscdac_s2_attempt1 -wn 4 -wp 36.6 -l 0.15 -finger 4 -well pin
