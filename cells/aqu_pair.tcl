aqu::pair -name aqu_pair -type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style interdigit
