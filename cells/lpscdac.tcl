aqu::lpscdac -name lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4
