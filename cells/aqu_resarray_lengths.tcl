aqu::resarray -name aqu_resarray_lengths -type xhigh_po -w 0.69 -strings 2 \
    -lengths {10.4 10.4 10.4 1.33 2.6 5.2 10.4} -taps {3 4 5 6} -dummies 2
