aqu::tgate -name lpscdac_s2 {*}$aqu::s2
