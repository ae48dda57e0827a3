.subckt vco en vctl track b0 p0 vdd vss
N2 n0 n2 t0 vss nmos_slvt nfin=8 l=40n
N15 n1 n0 t1 vss nmos_slvt nfin=8 l=40n
N3 t0 en vsn vss nmos_slvt nfin=16 l=20n
N40 vsn en vss vss nmos_slvt nfin=3 l=40n
N41 vss vctl vsn vss nmos_slvt nfin=4 l=40n
N46 vsn tg vss vss nmos_slvt nfin=82 l=40n
Rlp vctl tl {100k*rspread}
Nsw tl en tg vss nmos_lvt nfin=1 l=20n
Clp tg vss {1p*cspread}
.ends
.subckt trk en t0 track vdd vss
N1 pg pg vdd vdd pmos_lvt nfin=8 l=40n
R1 track dio {571*rspread}
C1 track vss {1f*cspread}
.ends