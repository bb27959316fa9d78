* stand-in for lpscdac with ideal switches, Cs of 1 pF and C_lp,fb of 10 pF in
* each half, and a string of 100 kohm and trim segments of 4, 8, 16 and 32
* kohm, each shorted by a switch of 1 ohm while its TRIM bit is high; the
* values are plain numbers, as calib::capacitance reads them
.subckt lpscdac VDD VSS VREFP VREFN D DB PHI1 PHI1B PHI2 PHI2B TRIM[0] TRIM[1] TRIM[2] TRIM[3] OUTP OUTN
.model ideal sw vt=0.9 vh=0.01 ron=200 roff=1e12
.model short sw vt=0.9 vh=0.01 ron=1 roff=1e12
Sselhp SP VREFP D VSS ideal
Ssellp SP VREFN DB VSS ideal
S1p SP XP PHI1 VSS ideal
Csp XP VSS 1e-12
S2p XP FBP PHI2 VSS ideal
Clpp FBP VSS 10e-12
Rfixp FBP T1P 100e3
R1p T1P T2P 4e3
St1p T1P T2P TRIM[0] VSS short
R2p T2P T3P 8e3
St2p T2P T3P TRIM[1] VSS short
R4p T3P T4P 16e3
St4p T3P T4P TRIM[2] VSS short
R8p T4P OUTP 32e3
St8p T4P OUTP TRIM[3] VSS short
Sselhn SN VREFP DB VSS ideal
Sselln SN VREFN D VSS ideal
S1n SN XN PHI1 VSS ideal
Csn XN VSS 1e-12
S2n XN FBN PHI2 VSS ideal
Clpn FBN VSS 10e-12
Rfixn FBN T1N 100e3
R1n T1N T2N 4e3
St1n T1N T2N TRIM[0] VSS short
R2n T2N T3N 8e3
St2n T2N T3N TRIM[1] VSS short
R4n T3N T4N 16e3
St4n T3N T4N TRIM[2] VSS short
R8n T4N OUTN 32e3
St8n T4N OUTN TRIM[3] VSS short
.ends
