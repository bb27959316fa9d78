aqu::tgate -name aqu_tgate -wn 4 -wp 12 -l 0.15
