aqu::mirror -name aqu_mirror -type pfet_01v8 -ratio 1:4 -l 1
