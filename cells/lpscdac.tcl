aqu::lpscdac -name lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4 -rneed {105.7k 108.3k} -balance 0.287p
