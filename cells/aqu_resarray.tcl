aqu::resarray -name aqu_resarray -type xhigh_po -w 0.69 -segments 8 -dummies 2
