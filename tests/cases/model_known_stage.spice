* Common source of the square-law device: at vgs = 0.8 V and vds = 1 V, gm = 306 uS and gds = 0.9 uS
.subckt known_stage vdd vss g d
m1 d g vss vss nlevel1 w=10u l=1u
.ends known_stage
