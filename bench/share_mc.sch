v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one mismatch sample of the DAC: runs in one process that differ only in the bit of period 1, after a run of 0s and after a run of 1s} -360 -430 0 0 0.4 0.4 {}
C {vsource.sym} -720 -260 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -720 -290 0 0 {name=l1 lab=vdd}
C {gnd.sym} -720 -230 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -260 0 0 {name=Vrefp value=\{vrefp\}}
C {lab_pin.sym} -600 -290 0 0 {name=l3 lab=vrefp}
C {gnd.sym} -600 -230 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -260 0 0 {name=Vrefn value=\{vrefn\}}
C {lab_pin.sym} -480 -290 0 0 {name=l5 lab=vrefn}
C {gnd.sym} -480 -230 0 0 {name=l6 lab=0}
C {vsource.sym} -720 -100 0 0 {name=Vphi1 value="pulse(\{vdd\} 0 \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -720 -130 0 0 {name=l9 lab=phi1}
C {gnd.sym} -720 -70 0 0 {name=l10 lab=0}
C {vsource.sym} -600 -100 0 0 {name=Vphi1b value="pulse(0 \{vdd\} \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -600 -130 0 0 {name=l11 lab=phi1b}
C {gnd.sym} -600 -70 0 0 {name=l12 lab=0}
C {vsource.sym} -480 -100 0 0 {name=Vphi2 value="pulse(0 \{vdd\} \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -480 -130 0 0 {name=l13 lab=phi2}
C {gnd.sym} -480 -70 0 0 {name=l14 lab=0}
C {vsource.sym} -360 -100 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -360 -130 0 0 {name=l15 lab=phi2b}
C {gnd.sym} -360 -70 0 0 {name=l16 lab=0}
C {vsource.sym} -720 60 0 0 {name=Vd value="pwl(0 \{vdd*base\} \{1/fclk-dlate\} \{vdd*base\} \{1/fclk-dlate+0.2n\} \{vdd*(base+flip-2*base*flip)\} \{2/fclk-dlate\} \{vdd*(base+flip-2*base*flip)\} \{2/fclk-dlate+0.2n\} \{vdd*base\})"}
C {lab_pin.sym} -720 30 0 0 {name=l17 lab=d}
C {gnd.sym} -720 90 0 0 {name=l18 lab=0}
C {vsource.sym} -600 60 0 0 {name=Vdb value="pwl(0 \{vdd*(1-base)\} \{1/fclk-dlate\} \{vdd*(1-base)\} \{1/fclk-dlate+0.2n\} \{vdd*(1-base-flip+2*base*flip)\} \{2/fclk-dlate\} \{vdd*(1-base-flip+2*base*flip)\} \{2/fclk-dlate+0.2n\} \{vdd*(1-base)\})"}
C {lab_pin.sym} -600 30 0 0 {name=l19 lab=db}
C {gnd.sym} -600 90 0 0 {name=l20 lab=0}
C {vsource.sym} -720 220 0 0 {name=Vtrim0 value=\{vdd*bit0\}}
C {lab_pin.sym} -720 190 0 0 {name=l21 lab=trim0}
C {gnd.sym} -720 250 0 0 {name=l22 lab=0}
C {vsource.sym} -600 220 0 0 {name=Vtrim1 value=\{vdd*bit1\}}
C {lab_pin.sym} -600 190 0 0 {name=l23 lab=trim1}
C {gnd.sym} -600 250 0 0 {name=l24 lab=0}
C {vsource.sym} -480 220 0 0 {name=Vtrim2 value=\{vdd*bit2\}}
C {lab_pin.sym} -480 190 0 0 {name=l25 lab=trim2}
C {gnd.sym} -480 250 0 0 {name=l26 lab=0}
C {vsource.sym} -360 220 0 0 {name=Vtrim3 value=\{vdd*bit3\}}
C {lab_pin.sym} -360 190 0 0 {name=l27 lab=trim3}
C {gnd.sym} -360 250 0 0 {name=l28 lab=0}
C {vsource.sym} 240 -20 0 0 {name=Voutp value=\{vcm\}}
C {lab_pin.sym} 240 -50 0 0 {name=l29 lab=outp}
C {gnd.sym} 240 10 0 0 {name=l30 lab=0}
C {vsource.sym} 360 -20 0 0 {name=Voutn value=\{vcm\}}
C {lab_pin.sym} 360 -50 0 0 {name=l31 lab=outn}
C {gnd.sym} 360 10 0 0 {name=l32 lab=0}
C {lpscdac.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 -90 0 0 {name=l101 lab=d}
C {lab_pin.sym} -80 -70 0 0 {name=l102 lab=db}
C {lab_pin.sym} -80 -50 0 0 {name=l103 lab=phi1}
C {lab_pin.sym} -80 -30 0 0 {name=l104 lab=phi1b}
C {lab_pin.sym} -80 -10 0 0 {name=l105 lab=phi2}
C {lab_pin.sym} -80 10 0 0 {name=l106 lab=phi2b}
C {lab_pin.sym} -80 30 0 0 {name=l107 lab=trim0}
C {lab_pin.sym} -80 50 0 0 {name=l108 lab=trim1}
C {lab_pin.sym} -80 70 0 0 {name=l109 lab=trim2}
C {lab_pin.sym} -80 90 0 0 {name=l110 lab=trim3}
C {lab_pin.sym} 80 -90 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 80 -70 0 1 {name=l112 lab=0}
C {lab_pin.sym} 80 -50 0 1 {name=l113 lab=vrefp}
C {lab_pin.sym} 80 -30 0 1 {name=l114 lab=vrefn}
C {lab_pin.sym} 80 -10 0 1 {name=l115 lab=outp}
C {lab_pin.sym} 80 10 0 1 {name=l116 lab=outn}
C {code_shown.sym} -720 700 0 0 {name=control only_toplevel=true value="
* one copy in four runs, the bit of period 1 kept and flipped after a run of
* 0s and of 1s: a run keeps its mismatch across reset, and a second copy in
* the deck would get a draw of its own. The save list is given after each
* reset, which forgets it.
.param vcm=0.45 tstep=2n dlate=5n base=0 flip=0 code=9
.param low=\{vcm*11/21\} high=\{vcm+((10*vcm+11*vrefp)/21-vcm)*10/11\}
.param fbp0=\{low+base*(high-low)\} fbn0=\{high+base*(low-high)\}
.param bit0=\{floor(code/1)-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\}
.param bit2=\{floor(code/4)-2*floor(code/8)\} bit3=\{floor(code/8)-2*floor(code/16)\}
.ic v(xdac.fbp)=\{fbp0\} v(xdac.fbn)=\{fbn0\}
.options reltol=1e-4 klu
.tran \{tstep\} \{2.05/fclk\} 0 \{tstep\}
.control
foreach base 0 1
  foreach flip 0 1
    alterparam base=$base
    alterparam flip=$flip
    reset
    save v(phi2) v(d) v(xdac.fbp) v(xdac.fbn) v(xdac.xp) v(xdac.xn)
    run
    write share_mc_\{$base\}\{$flip\}.raw
  end
end
.endc
"}
