aqu::tgate -name lpscdac_s2 -structure tee -driver boost -wn 2 -wp 9.2 -wpy 13.8 -l 0.15 -lp 0.35 -lpy 0.5 -ptype pfet_01v8_lvt -finger 4 -cb 2.5p -clamp 16
