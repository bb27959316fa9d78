* stand-in for lpscdac with ideal switches, Cs of 1 pF, C_lp,fb of 10 pF and
* R of 121.4 kohm in each half; TRIM is left open, and a test may change Cs
.param standin_cs=1p
.subckt lpscdac VDD VSS VREFP VREFN D DB PHI1 PHI1B PHI2 PHI2B TRIM[0] TRIM[1] TRIM[2] TRIM[3] OUTP OUTN
.model ideal sw vt=0.9 vh=0.01 ron=200 roff=1e12
Sselhp SP VREFP D VSS ideal
Ssellp SP VREFN DB VSS ideal
S1p SP XP PHI1 VSS ideal
Csp XP VSS {standin_cs}
S2p XP FBP PHI2 VSS ideal
Clpp FBP VSS 10p
Rp FBP OUTP 121.4k
Sselhn SN VREFP DB VSS ideal
Sselln SN VREFN D VSS ideal
S1n SN XN PHI1 VSS ideal
Csn XN VSS {standin_cs}
S2n XN FBN PHI2 VSS ideal
Clpn FBN VSS 10p
Rn FBN OUTN 121.4k
.ends
