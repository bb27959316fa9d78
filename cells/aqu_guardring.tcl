aqu::tgate -name aqu_guardring_tgate -wn 4 -wp 12 -l 0.15
load aqu_guardring_tgate
aqu::guardring -name aqu_guardring -around [aqu::bbox] -kind pdiff
