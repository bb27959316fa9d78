aqu::lpscdac -name lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4 -rneed {110.3k 110.5k} -balance 0.287p
