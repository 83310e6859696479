v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -2100 -420 0 0 0.6 0.6 {}
C {ipin.sym} -2000 -320 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -2060 -280 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} -2000 -240 0 0 {name=p3 lab=m0 sim_pinnumber=3}
C {ipin.sym} -2000 -200 0 0 {name=p4 lab=m1 sim_pinnumber=4}
C {ipin.sym} -2000 -160 0 0 {name=p5 lab=rst sim_pinnumber=5}
C {ipin.sym} -2000 -120 0 0 {name=p6 lab=rstb sim_pinnumber=6}
C {ipin.sym} -2000 -80 0 0 {name=p7 lab=rstc sim_pinnumber=7}
C {ipin.sym} -2000 -40 0 0 {name=p8 lab=pre sim_pinnumber=8}
C {ipin.sym} -2000 0 0 0 {name=p9 lab=inj sim_pinnumber=9}
C {ipin.sym} -2000 40 0 0 {name=p10 lab=en50 sim_pinnumber=10}
C {ipin.sym} -2000 80 0 0 {name=p11 lab=en500 sim_pinnumber=11}
C {ipin.sym} -2000 120 0 0 {name=p12 lab=ibias sim_pinnumber=12}
C {iopin.sym} -2000 160 0 1 {name=p13 lab=vdd sim_pinnumber=13}
C {iopin.sym} -2000 200 0 1 {name=p14 lab=vss sim_pinnumber=14}
T {Bias from ibias} -1700 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -20 0 0 {name=MB1C l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1620 -20 -1660 -20 {}
C {lab_pin.sym} -1660 -20 0 0 {name=l202 sig_type=std_logic lab=ibias}
N -1580 -20 -1490 -20 {}
C {lab_pin.sym} -1490 -20 0 1 {name=l203 sig_type=std_logic lab=vss}
N -1580 -50 -1580 -90 {}
C {lab_pin.sym} -1580 -90 1 0 {name=l204 sig_type=std_logic lab=ibias}
N -1580 10 -1580 70 {}
N -1580 70 -1580 130 {}
N -1580 70 -1540 70 {}
C {lab_pin.sym} -1540 70 0 1 {name=l205 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 160 0 0 {name=MB1 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1620 160 -1660 160 {}
C {lab_pin.sym} -1660 160 0 0 {name=l206 sig_type=std_logic lab=nbias}
N -1580 160 -1490 160 {}
C {lab_pin.sym} -1490 160 0 1 {name=l207 sig_type=std_logic lab=vss}
N -1580 190 -1580 230 {}
C {lab_pin.sym} -1580 230 3 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1580 400 0 0 {name=CIB model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
N -1580 370 -1580 330 {}
C {lab_pin.sym} -1580 330 1 0 {name=l209 sig_type=std_logic lab=nbias}
N -1580 430 -1580 470 {}
C {lab_pin.sym} -1580 470 3 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1480 400 0 0 {name=CIK model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
N -1480 370 -1480 330 {}
C {lab_pin.sym} -1480 330 1 0 {name=l211 sig_type=std_logic lab=ibias}
N -1480 430 -1480 470 {}
C {lab_pin.sym} -1480 470 3 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -200 0 0 {name=MB3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1320 -200 -1360 -200 {}
C {lab_pin.sym} -1360 -200 0 0 {name=l213 sig_type=std_logic lab=pbias}
N -1280 -200 -1190 -200 {}
C {lab_pin.sym} -1190 -200 0 1 {name=l214 sig_type=std_logic lab=vdd}
N -1280 -230 -1280 -270 {}
C {lab_pin.sym} -1280 -270 1 0 {name=l215 sig_type=std_logic lab=vdd}
N -1280 -170 -1280 -110 {}
N -1280 -110 -1280 -50 {}
N -1280 -110 -1240 -110 {}
C {lab_pin.sym} -1240 -110 0 1 {name=l216 sig_type=std_logic lab=pb1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -20 0 0 {name=MB3C l=0.6u w=10.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1320 -20 -1360 -20 {}
C {lab_pin.sym} -1360 -20 0 0 {name=l217 sig_type=std_logic lab=vckp}
N -1280 -20 -1190 -20 {}
C {lab_pin.sym} -1190 -20 0 1 {name=l218 sig_type=std_logic lab=vdd}
N -1280 10 -1280 70 {}
N -1280 70 -1280 130 {}
N -1280 70 -1240 70 {}
C {lab_pin.sym} -1240 70 0 1 {name=l219 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 160 0 0 {name=MB2C l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1320 160 -1360 160 {}
C {lab_pin.sym} -1360 160 0 0 {name=l220 sig_type=std_logic lab=ibias}
N -1280 160 -1190 160 {}
C {lab_pin.sym} -1190 160 0 1 {name=l221 sig_type=std_logic lab=vss}
N -1280 190 -1280 250 {}
N -1280 250 -1280 310 {}
N -1280 250 -1240 250 {}
C {lab_pin.sym} -1240 250 0 1 {name=l222 sig_type=std_logic lab=ib2}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 340 0 0 {name=MB2 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1320 340 -1360 340 {}
C {lab_pin.sym} -1360 340 0 0 {name=l223 sig_type=std_logic lab=nbias}
N -1280 340 -1190 340 {}
C {lab_pin.sym} -1190 340 0 1 {name=l224 sig_type=std_logic lab=vss}
N -1280 370 -1280 410 {}
C {lab_pin.sym} -1280 410 3 0 {name=l225 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1280 580 0 0 {name=CPB model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
N -1280 550 -1280 510 {}
C {lab_pin.sym} -1280 510 1 0 {name=l226 sig_type=std_logic lab=pbias}
N -1280 610 -1280 650 {}
C {lab_pin.sym} -1280 650 3 0 {name=l227 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -200 0 0 {name=MB9 l=0.6u w=5.71u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1020 -200 -1060 -200 {}
C {lab_pin.sym} -1060 -200 0 0 {name=l228 sig_type=std_logic lab=cpx}
N -980 -200 -890 -200 {}
C {lab_pin.sym} -890 -200 0 1 {name=l229 sig_type=std_logic lab=vdd}
N -980 -230 -980 -270 {}
C {lab_pin.sym} -980 -270 1 0 {name=l230 sig_type=std_logic lab=vdd}
N -980 -170 -980 -110 {}
N -980 -110 -980 -50 {}
N -980 -110 -940 -110 {}
C {lab_pin.sym} -940 -110 0 1 {name=l231 sig_type=std_logic lab=cpx}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -20 0 0 {name=MB4 l=0.6u w=5.71u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1020 -20 -1060 -20 {}
C {lab_pin.sym} -1060 -20 0 0 {name=l232 sig_type=std_logic lab=vcpd}
N -980 -20 -890 -20 {}
C {lab_pin.sym} -890 -20 0 1 {name=l233 sig_type=std_logic lab=vdd}
N -980 10 -980 70 {}
N -980 70 -980 130 {}
N -980 70 -940 70 {}
C {lab_pin.sym} -940 70 0 1 {name=l234 sig_type=std_logic lab=vcpd}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 160 0 0 {name=MB8 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1020 160 -1060 160 {}
C {lab_pin.sym} -1060 160 0 0 {name=l235 sig_type=std_logic lab=nbias}
N -980 160 -890 160 {}
C {lab_pin.sym} -890 160 0 1 {name=l236 sig_type=std_logic lab=vss}
N -980 190 -980 230 {}
C {lab_pin.sym} -980 230 3 0 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -980 400 0 0 {name=RCP model=rppd w=0.5u l=40u m=1 b=0 body=vss spiceprefix=X}
N -980 370 -980 330 {}
C {lab_pin.sym} -980 330 1 0 {name=l238 sig_type=std_logic lab=vcpd}
N -980 430 -980 470 {}
C {lab_pin.sym} -980 470 3 0 {name=l239 sig_type=std_logic lab=vcp}
C {sg13g2_pr/cap_cmim.sym} -880 400 0 0 {name=CCP model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
N -880 370 -880 330 {}
C {lab_pin.sym} -880 330 1 0 {name=l240 sig_type=std_logic lab=vcp}
N -880 430 -880 470 {}
C {lab_pin.sym} -880 470 3 0 {name=l241 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -200 0 0 {name=MB10 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -720 -200 -760 -200 {}
C {lab_pin.sym} -760 -200 0 0 {name=l242 sig_type=std_logic lab=pbias}
N -680 -200 -590 -200 {}
C {lab_pin.sym} -590 -200 0 1 {name=l243 sig_type=std_logic lab=vdd}
N -680 -230 -680 -270 {}
C {lab_pin.sym} -680 -270 1 0 {name=l244 sig_type=std_logic lab=vdd}
N -680 -170 -680 -110 {}
N -680 -110 -680 -50 {}
N -680 -110 -640 -110 {}
C {lab_pin.sym} -640 -110 0 1 {name=l245 sig_type=std_logic lab=vcnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -20 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -720 -20 -760 -20 {}
C {lab_pin.sym} -760 -20 0 0 {name=l246 sig_type=std_logic lab=vcnd}
N -680 -20 -590 -20 {}
C {lab_pin.sym} -590 -20 0 1 {name=l247 sig_type=std_logic lab=vss}
N -680 10 -680 70 {}
N -680 70 -680 130 {}
N -680 70 -640 70 {}
C {lab_pin.sym} -640 70 0 1 {name=l248 sig_type=std_logic lab=cnx}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 160 0 0 {name=MB11 l=0.6u w=7.14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -720 160 -760 160 {}
C {lab_pin.sym} -760 160 0 0 {name=l249 sig_type=std_logic lab=cnx}
N -680 160 -590 160 {}
C {lab_pin.sym} -590 160 0 1 {name=l250 sig_type=std_logic lab=vss}
N -680 190 -680 230 {}
C {lab_pin.sym} -680 230 3 0 {name=l251 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -680 400 0 0 {name=RCN model=rppd w=0.5u l=40u m=1 b=0 body=vss spiceprefix=X}
N -680 370 -680 330 {}
C {lab_pin.sym} -680 330 1 0 {name=l252 sig_type=std_logic lab=vcnd}
N -680 430 -680 470 {}
C {lab_pin.sym} -680 470 3 0 {name=l253 sig_type=std_logic lab=vcn}
C {sg13g2_pr/cap_cmim.sym} -580 400 0 0 {name=CCN model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
N -580 370 -580 330 {}
C {lab_pin.sym} -580 330 1 0 {name=l254 sig_type=std_logic lab=vcn}
N -580 430 -580 470 {}
C {lab_pin.sym} -580 470 3 0 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MB13 l=0.6u w=2.86u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -420 -200 -460 -200 {}
C {lab_pin.sym} -460 -200 0 0 {name=l256 sig_type=std_logic lab=ckx}
N -380 -200 -290 -200 {}
C {lab_pin.sym} -290 -200 0 1 {name=l257 sig_type=std_logic lab=vdd}
N -380 -230 -380 -270 {}
C {lab_pin.sym} -380 -270 1 0 {name=l258 sig_type=std_logic lab=vdd}
N -380 -170 -380 -110 {}
N -380 -110 -380 -50 {}
N -380 -110 -340 -110 {}
C {lab_pin.sym} -340 -110 0 1 {name=l259 sig_type=std_logic lab=ckx}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -20 0 0 {name=MB14 l=1u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -420 -20 -460 -20 {}
C {lab_pin.sym} -460 -20 0 0 {name=l260 sig_type=std_logic lab=vckp}
N -380 -20 -290 -20 {}
C {lab_pin.sym} -290 -20 0 1 {name=l261 sig_type=std_logic lab=ckx}
N -380 10 -380 70 {}
N -380 70 -380 130 {}
N -380 70 -340 70 {}
C {lab_pin.sym} -340 70 0 1 {name=l262 sig_type=std_logic lab=vckp}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 160 0 0 {name=MB12 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -420 160 -460 160 {}
C {lab_pin.sym} -460 160 0 0 {name=l263 sig_type=std_logic lab=nbias}
N -380 160 -290 160 {}
C {lab_pin.sym} -290 160 0 1 {name=l264 sig_type=std_logic lab=vss}
N -380 190 -380 230 {}
C {lab_pin.sym} -380 230 3 0 {name=l265 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -380 400 0 0 {name=CCK model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
N -380 370 -380 330 {}
C {lab_pin.sym} -380 330 1 0 {name=l266 sig_type=std_logic lab=vckp}
N -380 430 -380 470 {}
C {lab_pin.sym} -380 470 3 0 {name=l267 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MB5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -120 -200 -160 -200 {}
C {lab_pin.sym} -160 -200 0 0 {name=l268 sig_type=std_logic lab=pbias}
N -80 -200 10 -200 {}
C {lab_pin.sym} 10 -200 0 1 {name=l269 sig_type=std_logic lab=vdd}
N -80 -230 -80 -270 {}
C {lab_pin.sym} -80 -270 1 0 {name=l270 sig_type=std_logic lab=vdd}
N -80 -170 -80 -20 {}
N -80 -20 -80 130 {}
N -80 -20 -40 -20 {}
C {lab_pin.sym} -40 -20 0 1 {name=l271 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 160 0 0 {name=MB7 l=0.6u w=7.14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 160 -160 160 {}
C {lab_pin.sym} -160 160 0 0 {name=l272 sig_type=std_logic lab=vrefn}
N -80 160 10 160 {}
C {lab_pin.sym} 10 160 0 1 {name=l273 sig_type=std_logic lab=vss}
N -80 190 -80 230 {}
C {lab_pin.sym} -80 230 3 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -80 400 0 0 {name=CVR model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
N -80 370 -80 330 {}
C {lab_pin.sym} -80 330 1 0 {name=l275 sig_type=std_logic lab=vrefn}
N -80 430 -80 470 {}
C {lab_pin.sym} -80 470 3 0 {name=l276 sig_type=std_logic lab=vss}
T {Input branch} 500 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1 l=0.6u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -200 540 -200 {}
C {lab_pin.sym} 540 -200 0 0 {name=l25 sig_type=std_logic lab=in}
N 620 -200 710 -200 {}
C {lab_pin.sym} 710 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 620 -230 620 -270 {}
C {lab_pin.sym} 620 -270 1 0 {name=l27 sig_type=std_logic lab=vdd}
N 620 -170 620 -110 {}
N 620 -110 620 -50 {}
N 620 -110 660 -110 {}
C {lab_pin.sym} 660 -110 0 1 {name=l28 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -20 0 0 {name=MP2 l=0.6u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -20 540 -20 {}
C {lab_pin.sym} 540 -20 0 0 {name=l29 sig_type=std_logic lab=vcp}
N 620 -20 710 -20 {}
C {lab_pin.sym} 710 -20 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 620 10 620 70 {}
N 620 70 620 130 {}
N 620 70 660 70 {}
C {lab_pin.sym} 660 70 0 1 {name=l31 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MN2 l=0.6u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 160 540 160 {}
C {lab_pin.sym} 540 160 0 0 {name=l32 sig_type=std_logic lab=vcn}
N 620 160 710 160 {}
C {lab_pin.sym} 710 160 0 1 {name=l33 sig_type=std_logic lab=vss}
N 620 190 620 250 {}
N 620 250 620 310 {}
N 620 250 660 250 {}
C {lab_pin.sym} 660 250 0 1 {name=l34 sig_type=std_logic lab=nn}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 340 0 0 {name=MN1 l=0.6u w=200u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 340 540 340 {}
C {lab_pin.sym} 540 340 0 0 {name=l35 sig_type=std_logic lab=gn}
N 620 340 710 340 {}
C {lab_pin.sym} 710 340 0 1 {name=l36 sig_type=std_logic lab=vss}
N 620 370 620 410 {}
C {lab_pin.sym} 620 410 3 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 160 0 0 {name=CC model=cap_cmim w=24.5u l=24.5u m=1 spiceprefix=X}
N 920 130 920 90 {}
C {lab_pin.sym} 920 90 1 0 {name=l38 sig_type=std_logic lab=in}
N 920 190 920 250 {}
N 920 250 920 310 {}
N 920 250 960 250 {}
C {lab_pin.sym} 960 250 0 1 {name=l39 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 340 0 0 {name=MPRE l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 340 840 340 {}
C {lab_pin.sym} 840 340 0 0 {name=l40 sig_type=std_logic lab=pre}
N 920 340 1010 340 {}
C {lab_pin.sym} 1010 340 0 1 {name=l41 sig_type=std_logic lab=vss}
N 920 370 920 410 {}
C {lab_pin.sym} 920 410 3 0 {name=l42 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MPRED l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 -200 840 -200 {}
C {lab_pin.sym} 840 -200 0 0 {name=l277 sig_type=std_logic lab=preb}
N 920 -200 1010 -200 {}
C {lab_pin.sym} 1010 -200 0 1 {name=l278 sig_type=std_logic lab=vss}
N 920 -230 920 -270 {}
C {lab_pin.sym} 920 -270 1 0 {name=l279 sig_type=std_logic lab=gn}
N 920 -170 920 -130 {}
C {lab_pin.sym} 920 -130 3 0 {name=l280 sig_type=std_logic lab=gn}
T {Feedback bank and mode switches} 1200 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MV1 l=3u w=150u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 -200 1240 -200 {}
C {lab_pin.sym} 1240 -200 0 0 {name=l43 sig_type=std_logic lab=out}
N 1320 -200 1410 -200 {}
C {lab_pin.sym} 1410 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1320 -230 1320 -270 {}
C {lab_pin.sym} 1320 -270 1 0 {name=l45 sig_type=std_logic lab=in}
N 1320 -170 1320 -130 {}
C {lab_pin.sym} 1320 -130 3 0 {name=l46 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MV2 l=3u w=133u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -200 1540 -200 {}
C {lab_pin.sym} 1540 -200 0 0 {name=l47 sig_type=std_logic lab=b2}
N 1620 -200 1710 -200 {}
C {lab_pin.sym} 1710 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 1620 -230 1620 -270 {}
C {lab_pin.sym} 1620 -270 1 0 {name=l49 sig_type=std_logic lab=in}
N 1620 -170 1620 -130 {}
C {lab_pin.sym} 1620 -130 3 0 {name=l50 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 160 0 0 {name=MHG2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 160 1540 160 {}
C {lab_pin.sym} 1540 160 0 0 {name=l51 sig_type=std_logic lab=t1}
N 1620 160 1710 160 {}
C {lab_pin.sym} 1710 160 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 1620 130 1620 90 {}
C {lab_pin.sym} 1620 90 1 0 {name=l53 sig_type=std_logic lab=vdd}
N 1620 190 1620 250 {}
N 1620 250 1620 310 {}
N 1620 250 1660 250 {}
C {lab_pin.sym} 1660 250 0 1 {name=l54 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 340 0 0 {name=MSG2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 340 1540 340 {}
C {lab_pin.sym} 1540 340 0 0 {name=l55 sig_type=std_logic lab=t1}
N 1620 340 1710 340 {}
C {lab_pin.sym} 1710 340 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1620 370 1620 410 {}
C {lab_pin.sym} 1620 410 3 0 {name=l57 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MV3 l=3u w=267u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 -200 1840 -200 {}
C {lab_pin.sym} 1840 -200 0 0 {name=l58 sig_type=std_logic lab=b3}
N 1920 -200 2010 -200 {}
C {lab_pin.sym} 2010 -200 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1920 -230 1920 -270 {}
C {lab_pin.sym} 1920 -270 1 0 {name=l60 sig_type=std_logic lab=in}
N 1920 -170 1920 -130 {}
C {lab_pin.sym} 1920 -130 3 0 {name=l61 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 160 0 0 {name=MHG3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 160 1840 160 {}
C {lab_pin.sym} 1840 160 0 0 {name=l62 sig_type=std_logic lab=t2}
N 1920 160 2010 160 {}
C {lab_pin.sym} 2010 160 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1920 130 1920 90 {}
C {lab_pin.sym} 1920 90 1 0 {name=l64 sig_type=std_logic lab=vdd}
N 1920 190 1920 250 {}
N 1920 250 1920 310 {}
N 1920 250 1960 250 {}
C {lab_pin.sym} 1960 250 0 1 {name=l65 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 0 {name=MSG3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 340 1840 340 {}
C {lab_pin.sym} 1840 340 0 0 {name=l66 sig_type=std_logic lab=t2}
N 1920 340 2010 340 {}
C {lab_pin.sym} 2010 340 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1920 370 1920 410 {}
C {lab_pin.sym} 1920 410 3 0 {name=l68 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MV4 l=3u w=800u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2180 -200 2140 -200 {}
C {lab_pin.sym} 2140 -200 0 0 {name=l69 sig_type=std_logic lab=b4}
N 2220 -200 2310 -200 {}
C {lab_pin.sym} 2310 -200 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 2220 -230 2220 -270 {}
C {lab_pin.sym} 2220 -270 1 0 {name=l71 sig_type=std_logic lab=d4}
N 2220 -170 2220 -130 {}
C {lab_pin.sym} 2220 -130 3 0 {name=l72 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 160 0 0 {name=MHG4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2180 160 2140 160 {}
C {lab_pin.sym} 2140 160 0 0 {name=l73 sig_type=std_logic lab=t3}
N 2220 160 2310 160 {}
C {lab_pin.sym} 2310 160 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 2220 130 2220 90 {}
C {lab_pin.sym} 2220 90 1 0 {name=l75 sig_type=std_logic lab=vdd}
N 2220 190 2220 250 {}
N 2220 250 2220 310 {}
N 2220 250 2260 250 {}
C {lab_pin.sym} 2260 250 0 1 {name=l76 sig_type=std_logic lab=b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 340 0 0 {name=MSG4 l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2180 340 2140 340 {}
C {lab_pin.sym} 2140 340 0 0 {name=l77 sig_type=std_logic lab=t3}
N 2220 340 2310 340 {}
C {lab_pin.sym} 2310 340 0 1 {name=l78 sig_type=std_logic lab=vss}
N 2220 370 2220 410 {}
C {lab_pin.sym} 2220 410 3 0 {name=l79 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 160 0 0 {name=MHD4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 160 2440 160 {}
C {lab_pin.sym} 2440 160 0 0 {name=l80 sig_type=std_logic lab=t3}
N 2520 160 2610 160 {}
C {lab_pin.sym} 2610 160 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 2520 130 2520 90 {}
C {lab_pin.sym} 2520 90 1 0 {name=l82 sig_type=std_logic lab=vdd}
N 2520 190 2520 230 {}
C {lab_pin.sym} 2520 230 3 0 {name=l83 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 420 0 0 {name=MSD4 l=0.4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 420 2440 420 {}
C {lab_pin.sym} 2440 420 0 0 {name=l84 sig_type=std_logic lab=t3b}
N 2520 420 2610 420 {}
C {lab_pin.sym} 2610 420 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 2520 390 2520 350 {}
C {lab_pin.sym} 2520 350 1 0 {name=l86 sig_type=std_logic lab=in}
N 2520 450 2520 490 {}
C {lab_pin.sym} 2520 490 3 0 {name=l87 sig_type=std_logic lab=d4}
T {Fine reset} 2900 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MRD l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2980 -200 2940 -200 {}
C {lab_pin.sym} 2940 -200 0 0 {name=l88 sig_type=std_logic lab=rst}
N 3020 -200 3110 -200 {}
C {lab_pin.sym} 3110 -200 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 3020 -230 3020 -270 {}
C {lab_pin.sym} 3020 -270 1 0 {name=l90 sig_type=std_logic lab=in}
N 3020 -170 3020 -130 {}
C {lab_pin.sym} 3020 -130 3 0 {name=l91 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 60 0 0 {name=MRF l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2980 60 2940 60 {}
C {lab_pin.sym} 2940 60 0 0 {name=l92 sig_type=std_logic lab=rstb}
N 3020 60 3110 60 {}
C {lab_pin.sym} 3110 60 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 3020 30 3020 -10 {}
C {lab_pin.sym} 3020 -10 1 0 {name=l94 sig_type=std_logic lab=outs}
N 3020 90 3020 130 {}
C {lab_pin.sym} 3020 130 3 0 {name=l95 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 320 0 0 {name=MDF l=0.6u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2980 320 2940 320 {}
C {lab_pin.sym} 2940 320 0 0 {name=l96 sig_type=std_logic lab=out}
N 3020 320 3110 320 {}
C {lab_pin.sym} 3110 320 0 1 {name=l97 sig_type=std_logic lab=outs}
N 3020 290 3020 250 {}
C {lab_pin.sym} 3020 250 1 0 {name=l98 sig_type=std_logic lab=outs}
N 3020 350 3020 390 {}
C {lab_pin.sym} 3020 390 3 0 {name=l99 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 580 0 0 {name=MSF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2980 580 2940 580 {}
C {lab_pin.sym} 2940 580 0 0 {name=l281 sig_type=std_logic lab=rst}
N 3020 580 3110 580 {}
C {lab_pin.sym} 3110 580 0 1 {name=l282 sig_type=std_logic lab=vdd}
N 3020 550 3020 510 {}
C {lab_pin.sym} 3020 510 1 0 {name=l283 sig_type=std_logic lab=out}
N 3020 610 3020 650 {}
C {lab_pin.sym} 3020 650 3 0 {name=l284 sig_type=std_logic lab=outs}
T {Coarse reset} 3300 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -200 0 0 {name=MRCD l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 -200 3340 -200 {}
C {lab_pin.sym} 3340 -200 0 0 {name=l100 sig_type=std_logic lab=rstc}
N 3420 -200 3510 -200 {}
C {lab_pin.sym} 3510 -200 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 3420 -230 3420 -270 {}
C {lab_pin.sym} 3420 -270 1 0 {name=l102 sig_type=std_logic lab=in}
N 3420 -170 3420 -130 {}
C {lab_pin.sym} 3420 -130 3 0 {name=l103 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 60 0 0 {name=MRC l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 60 3340 60 {}
C {lab_pin.sym} 3340 60 0 0 {name=l104 sig_type=std_logic lab=rstcb}
N 3420 60 3510 60 {}
C {lab_pin.sym} 3510 60 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 3420 30 3420 -10 {}
C {lab_pin.sym} 3420 -10 1 0 {name=l106 sig_type=std_logic lab=outsc}
N 3420 90 3420 130 {}
C {lab_pin.sym} 3420 130 3 0 {name=l107 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 320 0 0 {name=MDC l=0.6u w=360u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 320 3340 320 {}
C {lab_pin.sym} 3340 320 0 0 {name=l108 sig_type=std_logic lab=out}
N 3420 320 3510 320 {}
C {lab_pin.sym} 3510 320 0 1 {name=l109 sig_type=std_logic lab=outsc}
N 3420 290 3420 250 {}
C {lab_pin.sym} 3420 250 1 0 {name=l110 sig_type=std_logic lab=outsc}
N 3420 350 3420 390 {}
C {lab_pin.sym} 3420 390 3 0 {name=l111 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 580 0 0 {name=MSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 580 3340 580 {}
C {lab_pin.sym} 3340 580 0 0 {name=l285 sig_type=std_logic lab=rstc}
N 3420 580 3510 580 {}
C {lab_pin.sym} 3510 580 0 1 {name=l286 sig_type=std_logic lab=vdd}
N 3420 550 3420 510 {}
C {lab_pin.sym} 3420 510 1 0 {name=l287 sig_type=std_logic lab=out}
N 3420 610 3420 650 {}
C {lab_pin.sym} 3420 650 3 0 {name=l288 sig_type=std_logic lab=outsc}
T {IK source and sink during reset} 3800 -420 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -200 0 0 {name=MKS l=4u w=192u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 -200 3840 -200 {}
C {lab_pin.sym} 3840 -200 0 0 {name=l112 sig_type=std_logic lab=pbias}
N 3920 -200 4010 -200 {}
C {lab_pin.sym} 4010 -200 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 3920 -230 3920 -270 {}
C {lab_pin.sym} 3920 -270 1 0 {name=l114 sig_type=std_logic lab=vdd}
N 3920 -170 3920 -110 {}
N 3920 -110 3920 -50 {}
N 3920 -110 3960 -110 {}
C {lab_pin.sym} 3960 -110 0 1 {name=l115 sig_type=std_logic lab=ks1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -20 0 0 {name=MKSC l=0.6u w=128u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 -20 3840 -20 {}
C {lab_pin.sym} 3840 -20 0 0 {name=l116 sig_type=std_logic lab=vckp}
N 3920 -20 4010 -20 {}
C {lab_pin.sym} 4010 -20 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 3920 10 3920 70 {}
N 3920 70 3920 130 {}
N 3920 70 3960 70 {}
C {lab_pin.sym} 3960 70 0 1 {name=l118 sig_type=std_logic lab=ks2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 160 0 0 {name=MKSW l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 160 3840 160 {}
C {lab_pin.sym} 3840 160 0 0 {name=l119 sig_type=std_logic lab=rstb}
N 3920 160 4010 160 {}
C {lab_pin.sym} 4010 160 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 3920 190 3920 230 {}
C {lab_pin.sym} 3920 230 3 0 {name=l121 sig_type=std_logic lab=outs}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -200 0 0 {name=MKNW l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4180 -200 4140 -200 {}
C {lab_pin.sym} 4140 -200 0 0 {name=l122 sig_type=std_logic lab=rst}
N 4220 -200 4310 -200 {}
C {lab_pin.sym} 4310 -200 0 1 {name=l123 sig_type=std_logic lab=vss}
N 4220 -230 4220 -270 {}
C {lab_pin.sym} 4220 -270 1 0 {name=l124 sig_type=std_logic lab=out}
N 4220 -170 4220 -110 {}
N 4220 -110 4220 -50 {}
N 4220 -110 4260 -110 {}
C {lab_pin.sym} 4260 -110 0 1 {name=l125 sig_type=std_logic lab=kn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -20 0 0 {name=MKNC l=0.6u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4180 -20 4140 -20 {}
C {lab_pin.sym} 4140 -20 0 0 {name=l126 sig_type=std_logic lab=ibias}
N 4220 -20 4310 -20 {}
C {lab_pin.sym} 4310 -20 0 1 {name=l127 sig_type=std_logic lab=vss}
N 4220 10 4220 70 {}
N 4220 70 4220 130 {}
N 4220 70 4260 70 {}
C {lab_pin.sym} 4260 70 0 1 {name=l128 sig_type=std_logic lab=kn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=MKN l=4u w=192u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4180 160 4140 160 {}
C {lab_pin.sym} 4140 160 0 0 {name=l129 sig_type=std_logic lab=nbias}
N 4220 160 4310 160 {}
C {lab_pin.sym} 4310 160 0 1 {name=l130 sig_type=std_logic lab=vss}
N 4220 190 4220 230 {}
C {lab_pin.sym} 4220 230 3 0 {name=l131 sig_type=std_logic lab=vss}
T {Decoder and switch drivers (3.3 V gates)} -500 680 0 0 0.6 0.6 {}
C {nor2.sym} -320 860 0 0 {name=XNOR1}
N -380 840 -400 840 {}
C {lab_pin.sym} -400 840 0 0 {name=l132 sig_type=std_logic lab=m0}
N -380 880 -400 880 {}
C {lab_pin.sym} -400 880 0 0 {name=l133 sig_type=std_logic lab=m1}
N -260 860 -240 860 {}
C {lab_pin.sym} -240 860 0 1 {name=l134 sig_type=std_logic lab=t1b}
N -320 820 -320 800 {}
C {lab_pin.sym} -320 800 1 0 {name=l135 sig_type=std_logic lab=vdd}
N -320 900 -320 920 {}
C {lab_pin.sym} -320 920 3 0 {name=l136 sig_type=std_logic lab=vss}
C {inv.sym} -20 860 0 0 {name=XINV1}
N -60 860 -80 860 {}
C {lab_pin.sym} -80 860 0 0 {name=l137 sig_type=std_logic lab=t1b}
N 20 860 40 860 {}
C {lab_pin.sym} 40 860 0 1 {name=l138 sig_type=std_logic lab=t1}
N -20 830 -20 810 {}
C {lab_pin.sym} -20 810 1 0 {name=l139 sig_type=std_logic lab=vdd}
N -20 890 -20 910 {}
C {lab_pin.sym} -20 910 3 0 {name=l140 sig_type=std_logic lab=vss}
C {nand2.sym} 280 860 0 0 {name=XNAND1}
N 220 840 200 840 {}
C {lab_pin.sym} 200 840 0 0 {name=l141 sig_type=std_logic lab=m0}
N 220 880 200 880 {}
C {lab_pin.sym} 200 880 0 0 {name=l142 sig_type=std_logic lab=m1}
N 340 860 360 860 {}
C {lab_pin.sym} 360 860 0 1 {name=l143 sig_type=std_logic lab=t3b}
N 280 820 280 800 {}
C {lab_pin.sym} 280 800 1 0 {name=l144 sig_type=std_logic lab=vdd}
N 280 900 280 920 {}
C {lab_pin.sym} 280 920 3 0 {name=l145 sig_type=std_logic lab=vss}
C {inv.sym} 580 860 0 0 {name=XINV4}
N 540 860 520 860 {}
C {lab_pin.sym} 520 860 0 0 {name=l146 sig_type=std_logic lab=t3b}
N 620 860 640 860 {}
C {lab_pin.sym} 640 860 0 1 {name=l147 sig_type=std_logic lab=t3}
N 580 830 580 810 {}
C {lab_pin.sym} 580 810 1 0 {name=l148 sig_type=std_logic lab=vdd}
N 580 890 580 910 {}
C {lab_pin.sym} 580 910 3 0 {name=l149 sig_type=std_logic lab=vss}
C {inv.sym} -320 1080 0 0 {name=XINV2}
N -360 1080 -380 1080 {}
C {lab_pin.sym} -380 1080 0 0 {name=l150 sig_type=std_logic lab=m1}
N -280 1080 -260 1080 {}
C {lab_pin.sym} -260 1080 0 1 {name=l151 sig_type=std_logic lab=t2b}
N -320 1050 -320 1030 {}
C {lab_pin.sym} -320 1030 1 0 {name=l152 sig_type=std_logic lab=vdd}
N -320 1110 -320 1130 {}
C {lab_pin.sym} -320 1130 3 0 {name=l153 sig_type=std_logic lab=vss}
C {inv.sym} -20 1080 0 0 {name=XINV3}
N -60 1080 -80 1080 {}
C {lab_pin.sym} -80 1080 0 0 {name=l154 sig_type=std_logic lab=t2b}
N 20 1080 40 1080 {}
C {lab_pin.sym} 40 1080 0 1 {name=l155 sig_type=std_logic lab=t2}
N -20 1050 -20 1030 {}
C {lab_pin.sym} -20 1030 1 0 {name=l156 sig_type=std_logic lab=vdd}
N -20 1110 -20 1130 {}
C {lab_pin.sym} -20 1130 3 0 {name=l157 sig_type=std_logic lab=vss}
C {inv.sym} -320 1300 0 0 {name=XINV5}
N -360 1300 -380 1300 {}
C {lab_pin.sym} -380 1300 0 0 {name=l158 sig_type=std_logic lab=rstc}
N -280 1300 -260 1300 {}
C {lab_pin.sym} -260 1300 0 1 {name=l159 sig_type=std_logic lab=rstcb}
N -320 1270 -320 1250 {}
C {lab_pin.sym} -320 1250 1 0 {name=l160 sig_type=std_logic lab=vdd}
N -320 1330 -320 1350 {}
C {lab_pin.sym} -320 1350 3 0 {name=l161 sig_type=std_logic lab=vss}
C {inv.sym} -20 1300 0 0 {name=XINV6}
N -60 1300 -80 1300 {}
C {lab_pin.sym} -80 1300 0 0 {name=l162 sig_type=std_logic lab=en50}
N 20 1300 40 1300 {}
C {lab_pin.sym} 40 1300 0 1 {name=l163 sig_type=std_logic lab=en50b}
N -20 1270 -20 1250 {}
C {lab_pin.sym} -20 1250 1 0 {name=l164 sig_type=std_logic lab=vdd}
N -20 1330 -20 1350 {}
C {lab_pin.sym} -20 1350 3 0 {name=l165 sig_type=std_logic lab=vss}
C {inv.sym} 280 1300 0 0 {name=XINV7}
N 240 1300 220 1300 {}
C {lab_pin.sym} 220 1300 0 0 {name=l166 sig_type=std_logic lab=en500}
N 320 1300 340 1300 {}
C {lab_pin.sym} 340 1300 0 1 {name=l167 sig_type=std_logic lab=en500b}
N 280 1270 280 1250 {}
C {lab_pin.sym} 280 1250 1 0 {name=l168 sig_type=std_logic lab=vdd}
N 280 1330 280 1350 {}
C {lab_pin.sym} 280 1350 3 0 {name=l169 sig_type=std_logic lab=vss}
C {inv.sym} 580 1300 0 0 {name=XINV8}
N 540 1300 520 1300 {}
C {lab_pin.sym} 520 1300 0 0 {name=l289 sig_type=std_logic lab=pre}
N 620 1300 640 1300 {}
C {lab_pin.sym} 640 1300 0 1 {name=l290 sig_type=std_logic lab=preb}
N 580 1270 580 1250 {}
C {lab_pin.sym} 580 1250 1 0 {name=l291 sig_type=std_logic lab=vdd}
N 580 1330 580 1350 {}
C {lab_pin.sym} 580 1350 3 0 {name=l292 sig_type=std_logic lab=vss}
T {Injection capacitors} 1200 680 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 860 0 0 {name=MHT50 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 860 1240 860 {}
C {lab_pin.sym} 1240 860 0 0 {name=l170 sig_type=std_logic lab=en50}
N 1320 860 1410 860 {}
C {lab_pin.sym} 1410 860 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 1320 830 1320 790 {}
C {lab_pin.sym} 1320 790 1 0 {name=l172 sig_type=std_logic lab=vdd}
N 1320 890 1320 950 {}
N 1320 950 1320 1010 {}
N 1320 950 1360 950 {}
C {lab_pin.sym} 1360 950 0 1 {name=l173 sig_type=std_logic lab=top50}
C {sg13g2_pr/cap_cmim.sym} 1320 1040 0 0 {name=C50 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
N 1320 1070 1320 1130 {}
N 1320 1130 1320 1190 {}
N 1320 1130 1360 1130 {}
C {lab_pin.sym} 1360 1130 0 1 {name=l174 sig_type=std_logic lab=bot50}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1220 0 0 {name=MBS50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 1220 1240 1220 {}
C {lab_pin.sym} 1240 1220 0 0 {name=l175 sig_type=std_logic lab=en50b}
N 1320 1220 1410 1220 {}
C {lab_pin.sym} 1410 1220 0 1 {name=l176 sig_type=std_logic lab=vss}
N 1320 1250 1320 1290 {}
C {lab_pin.sym} 1320 1290 3 0 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 860 0 0 {name=MEN50 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 860 1540 860 {}
C {lab_pin.sym} 1540 860 0 0 {name=l178 sig_type=std_logic lab=en50b}
N 1620 860 1710 860 {}
C {lab_pin.sym} 1710 860 0 1 {name=l179 sig_type=std_logic lab=vdd}
N 1620 830 1620 790 {}
C {lab_pin.sym} 1620 790 1 0 {name=l180 sig_type=std_logic lab=in}
N 1620 890 1620 930 {}
C {lab_pin.sym} 1620 930 3 0 {name=l181 sig_type=std_logic lab=top50}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1220 0 0 {name=MBI50 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 1220 1540 1220 {}
C {lab_pin.sym} 1540 1220 0 0 {name=l182 sig_type=std_logic lab=en50}
N 1620 1220 1710 1220 {}
C {lab_pin.sym} 1710 1220 0 1 {name=l183 sig_type=std_logic lab=vss}
N 1620 1190 1620 1150 {}
C {lab_pin.sym} 1620 1150 1 0 {name=l184 sig_type=std_logic lab=bot50}
N 1620 1250 1620 1290 {}
C {lab_pin.sym} 1620 1290 3 0 {name=l185 sig_type=std_logic lab=inj}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 860 0 0 {name=MHT500 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 860 1940 860 {}
C {lab_pin.sym} 1940 860 0 0 {name=l186 sig_type=std_logic lab=en500}
N 2020 860 2110 860 {}
C {lab_pin.sym} 2110 860 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 2020 830 2020 790 {}
C {lab_pin.sym} 2020 790 1 0 {name=l188 sig_type=std_logic lab=vdd}
N 2020 890 2020 950 {}
N 2020 950 2020 1010 {}
N 2020 950 2060 950 {}
C {lab_pin.sym} 2060 950 0 1 {name=l189 sig_type=std_logic lab=top500}
C {sg13g2_pr/cap_cmim.sym} 2020 1040 0 0 {name=C500 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
N 2020 1070 2020 1130 {}
N 2020 1130 2020 1190 {}
N 2020 1130 2060 1130 {}
C {lab_pin.sym} 2060 1130 0 1 {name=l190 sig_type=std_logic lab=bot500}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1220 0 0 {name=MBS500 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 1220 1940 1220 {}
C {lab_pin.sym} 1940 1220 0 0 {name=l191 sig_type=std_logic lab=en500b}
N 2020 1220 2110 1220 {}
C {lab_pin.sym} 2110 1220 0 1 {name=l192 sig_type=std_logic lab=vss}
N 2020 1250 2020 1290 {}
C {lab_pin.sym} 2020 1290 3 0 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 860 0 0 {name=MEN500 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2280 860 2240 860 {}
C {lab_pin.sym} 2240 860 0 0 {name=l194 sig_type=std_logic lab=en500b}
N 2320 860 2410 860 {}
C {lab_pin.sym} 2410 860 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 2320 830 2320 790 {}
C {lab_pin.sym} 2320 790 1 0 {name=l196 sig_type=std_logic lab=in}
N 2320 890 2320 930 {}
C {lab_pin.sym} 2320 930 3 0 {name=l197 sig_type=std_logic lab=top500}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1220 0 0 {name=MBI500 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 1220 2240 1220 {}
C {lab_pin.sym} 2240 1220 0 0 {name=l198 sig_type=std_logic lab=en500}
N 2320 1220 2410 1220 {}
C {lab_pin.sym} 2410 1220 0 1 {name=l199 sig_type=std_logic lab=vss}
N 2320 1190 2320 1150 {}
C {lab_pin.sym} 2320 1150 1 0 {name=l200 sig_type=std_logic lab=bot500}
N 2320 1250 2320 1290 {}
C {lab_pin.sym} 2320 1290 3 0 {name=l201 sig_type=std_logic lab=inj}
