* stand-in for lpscdac with ideal switches and resistors: Cs one MIM unit of
* the kit and 20 fF, C_lp,fb 10 pf and the balancing MIM, 5 fF between X and
* FB; CSP and CSN are the counts of units of Cs, which a test replaces. As in
* the DAC, DB alone picks the reference of the positive half and D that of
* the negative half
.subckt lpscdac VDD VSS VREFP VREFN D DB PHI1 PHI1B PHI2 PHI2B TRIM[0] TRIM[1] TRIM[2] TRIM[3] OUTP OUTN
.model ideal sw vt=0.9 vh=0.01 ron=200 roff=1e12
.model low sw vt=-0.9 vh=0.01 ron=200 roff=1e12
Sselhp sp VREFP VSS DB low
Ssellp sp VREFN DB VSS ideal
S1p sp xp PHI1 VSS ideal
Xcsp xp VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=CSP
Cxp xp__1 VSS 20f
Rxp xp xp__1 10
S2p xp fbp PHI2 VSS ideal
Clpp fbp VSS 10p
Xbalp fbp__1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Rfbp fbp fbp__1 10
Cxfp xp fbp 5f
Rp fbp OUTP 121.4k
Sselhn sn VREFP VSS D low
Sselln sn VREFN D VSS ideal
S1n sn xn PHI1 VSS ideal
Xcsn xn VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=CSN
Cxn xn__1 VSS 20f
Rxn xn xn__1 10
S2n xn fbn PHI2 VSS ideal
Clpn fbn VSS 10p
Xbaln fbn__1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Rfbn fbn fbn__1 10
Cxfn xn fbn 5f
Rn fbn OUTN 121.4k
.ends
