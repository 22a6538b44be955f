v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -60 -100 1560 -100 1560 1400 -60 1400 -60 -100 {dash=8}
P 4 5 1640 -100 2560 -100 2560 1400 1640 1400 1640 -100 {dash=8}
P 4 5 2660 -100 4340 -100 4340 1400 2660 1400 2660 -100 {dash=8}
P 4 5 4440 -100 5180 -100 5180 1400 4440 1400 4440 -100 {dash=8}
T {start-up} -40 -90 0 0 0.6 0.6 {}
T {core} 1660 -90 0 0 0.6 0.6 {}
T {CTAT loop} 2680 -90 0 0 0.6 0.6 {}
T {trim, <trim.bits=4> bits} 3990 705 0 0 0.4 0.4 {}
T {output stage} 4460 -90 0 0 0.6 0.6 {}
T {betaref} -160 -200 0 0 0.8 0.8 {}
N 110 180 110 200 {bus=true lab=VDD,pa[1:<pullup.stack-1>]}
N 110 260 110 280 {bus=true lab=pa[1:<pullup.stack-1>],pa_b}
N 120 0 120 170 {lab=VDD}
N 30 230 70 230 {lab=vgn}
N 120 290 120 370 {lab=pa_b}
N 60 400 80 400 {lab=vsc}
N 60 400 60 470 {lab=vsc}
N 60 470 120 470 {lab=vsc}
N 120 430 120 470 {lab=vsc}
N 240 0 240 90 {lab=VDD}
N 300 0 300 90 {lab=VDD}
N 270 130 270 470 {lab=vsc}
N 120 470 190 470 {lab=vsc}
N 190 470 270 470 {lab=vsc}
N 120 470 120 610 {lab=vsc}
N 40 640 80 640 {lab=vgn}
N 120 670 120 1340 {lab=VSS}
N 270 470 380 470 {lab=vsc}
N 380 470 380 640 {lab=vsc}
N 380 640 400 640 {lab=vsc}
N 440 560 440 610 {lab=vcp}
N 440 670 440 1340 {lab=VSS}
N 380 470 620 470 {lab=vsc}
N 620 470 620 640 {lab=vsc}
N 620 640 640 640 {lab=vsc}
N 680 560 680 610 {lab=vgp}
N 680 670 680 1340 {lab=VSS}
N 870 180 870 200 {bus=true lab=VDD,pb[1:<pullup.stack-1>]}
N 870 260 870 280 {bus=true lab=pb[1:<pullup.stack-1>],pb_b}
N 880 0 880 170 {lab=VDD}
N 790 230 830 230 {lab=vtb}
N 880 290 880 370 {lab=pb_b}
N 820 400 840 400 {lab=vsu}
N 820 400 820 470 {lab=vsu}
N 820 470 880 470 {lab=vsu}
N 880 430 880 470 {lab=vsu}
N 1000 0 1000 90 {lab=VDD}
N 1060 0 1060 90 {lab=VDD}
N 1030 130 1030 470 {lab=vsu}
N 880 470 950 470 {lab=vsu}
N 950 470 1030 470 {lab=vsu}
N 880 470 880 610 {lab=vsu}
N 800 640 840 640 {lab=vr1}
N 880 670 880 1340 {lab=VSS}
N 1030 470 1140 470 {lab=vsu}
N 1140 470 1140 600 {lab=vsu}
N 1140 600 1160 600 {lab=vsu}
N 1200 530 1200 570 {lab=vout}
N 1200 630 1200 660 {lab=vry}
N 1200 660 1200 690 {lab=vry}
N 1120 720 1160 720 {lab=vgp}
N 1200 750 1200 780 {lab=vrx}
N 1200 780 1200 810 {lab=vrx}
N 1120 840 1160 840 {lab=vgn}
N 1200 870 1200 1340 {lab=VSS}
N 1140 470 1400 470 {lab=vsu}
N 1400 470 1400 600 {lab=vsu}
N 1400 600 1420 600 {lab=vsu}
N 1460 530 1460 570 {lab=vda}
N 1460 630 1460 660 {lab=vdx}
N 1460 660 1460 690 {lab=vdx}
N 1380 720 1420 720 {lab=vgn}
N 1460 750 1460 1340 {lab=VSS}
N 1750 110 1770 110 {lab=VSS}
N 1790 60 1790 80 {bus=true lab=VDD,rb[1:<Rb.segments-1>]}
N 1790 140 1790 160 {bus=true lab=rb[1:<Rb.segments-1>],vrb}
N 1800 0 1800 50 {lab=VDD}
N 1800 170 1800 230 {lab=vrb}
N 1740 260 1760 260 {lab=vcp}
N 1740 260 1740 330 {lab=vcp}
N 1740 330 1800 330 {lab=vcp}
N 1800 290 1800 330 {lab=vcp}
N 1800 330 1800 730 {lab=vcp}
N 1720 760 1760 760 {lab=vgn}
N 1800 790 1800 1340 {lab=VSS}
N 2050 110 2070 110 {lab=VSS}
N 2090 60 2090 80 {bus=true lab=VDD,rm1[1:<M1.degeneration-1>]}
N 2090 140 2090 160 {bus=true lab=rm1[1:<M1.degeneration-1>],s_m1}
N 2100 0 2100 50 {lab=VDD}
N 2100 170 2100 230 {lab=s_m1}
N 2100 290 2100 320 {lab=vm1}
N 2100 320 2100 370 {lab=vm1}
N 2140 400 2180 400 {lab=vcp}
N 2350 110 2370 110 {lab=VSS}
N 2390 60 2390 80 {bus=true lab=VDD,rm2[1:<M2.degeneration-1>]}
N 2390 140 2390 160 {bus=true lab=rm2[1:<M2.degeneration-1>],s_m2}
N 2400 0 2400 50 {lab=VDD}
N 2400 170 2400 230 {lab=s_m2}
N 2400 290 2400 320 {lab=vm2}
N 2400 320 2400 370 {lab=vm2}
N 2320 400 2360 400 {lab=vcp}
N 2140 260 2250 260 {lab=vgp}
N 2250 260 2360 260 {lab=vgp}
N 2250 260 2250 500 {lab=vgp}
N 2250 500 2330 500 {lab=vgp}
N 2330 500 2400 500 {lab=vgp}
N 2100 430 2100 680 {lab=vgn}
N 2100 680 2100 730 {lab=vgn}
N 2140 760 2180 760 {lab=vgn}
N 2180 760 2280 760 {lab=vgn}
N 2280 760 2360 760 {lab=vgn}
N 2180 680 2180 760 {lab=vgn}
N 2100 680 2180 680 {lab=vgn}
N 2100 790 2100 1340 {lab=VSS}
N 2400 430 2400 500 {lab=vgp}
N 2400 500 2400 730 {lab=vgp}
N 2350 890 2370 890 {lab=VSS}
N 2390 840 2390 860 {bus=true lab=vrs,rs[1:<Rs.segments-1>]}
N 2390 920 2390 940 {bus=true lab=rs[1:<Rs.segments-1>],VSS}
N 2400 790 2400 830 {lab=vrs}
N 2400 950 2400 1340 {lab=VSS}
N 2750 110 2770 110 {lab=VSS}
N 2790 60 2790 80 {bus=true lab=VDD,rmcb[1:<Mcb.degeneration-1>]}
N 2790 140 2790 160 {bus=true lab=rmcb[1:<Mcb.degeneration-1>],s_mcb}
N 2800 0 2800 50 {lab=VDD}
N 2800 170 2800 230 {lab=s_mcb}
N 2720 260 2760 260 {lab=vout}
N 2800 290 2800 560 {lab=vtb}
N 2800 560 2800 630 {lab=vtb}
N 2800 630 2800 670 {lab=vtb}
N 2840 700 2880 700 {lab=vtb}
N 2880 700 3210 700 {lab=vtb}
N 2880 630 2880 700 {lab=vtb}
N 2800 630 2880 630 {lab=vtb}
N 2800 730 2800 1340 {lab=VSS}
N 3090 180 3090 200 {bus=true lab=VDD,la[1:<load.stack-1>]}
N 3090 260 3090 280 {bus=true lab=la[1:<load.stack-1>],vda}
N 3100 0 3100 170 {lab=VDD}
N 3390 180 3390 200 {bus=true lab=VDD,lb[1:<load.stack-1>]}
N 3390 260 3390 280 {bus=true lab=lb[1:<load.stack-1>],vout}
N 3400 0 3400 170 {lab=VDD}
N 3130 230 3160 230 {lab=vda}
N 3160 230 3350 230 {lab=vda}
N 3160 230 3160 330 {lab=vda}
N 3100 330 3160 330 {lab=vda}
N 3100 290 3100 330 {lab=vda}
N 3100 330 3100 470 {lab=vda}
N 3400 290 3400 430 {lab=vout}
N 3400 430 3400 470 {lab=vout}
N 3020 500 3060 500 {lab=vr1}
N 3440 500 3480 500 {lab=vgn}
N 3100 530 3100 600 {lab=vtail}
N 3100 600 3180 600 {lab=vtail}
N 3180 600 3250 600 {lab=vtail}
N 3250 600 3400 600 {lab=vtail}
N 3400 530 3400 600 {lab=vtail}
N 3250 600 3250 670 {lab=vtail}
N 3250 730 3250 770 {lab=vtl}
N 3250 770 3250 800 {lab=vtl}
N 3170 830 3210 830 {lab=vgn}
N 3250 860 3250 1340 {lab=VSS}
N 3570 0 3570 90 {lab=VDD}
N 3630 0 3630 90 {lab=VDD}
N 3400 430 3500 430 {lab=vout}
N 3500 430 3600 430 {lab=vout}
N 3600 430 3860 430 {lab=vout}
N 3600 130 3600 430 {lab=vout}
N 3850 110 3870 110 {lab=VSS}
N 3890 60 3890 80 {bus=true lab=VDD,rm5[1:<M5.degeneration-1>]}
N 3890 140 3890 160 {bus=true lab=rm5[1:<M5.degeneration-1>],s_m5}
N 3900 0 3900 50 {lab=VDD}
N 3900 170 3900 400 {lab=s_m5}
N 3900 460 3900 490 {lab=vm5}
N 3900 490 3900 520 {lab=vm5}
N 3820 550 3860 550 {lab=vcp}
N 3850 690 3870 690 {lab=VSS}
N 3890 640 3890 660 {bus=true lab=vr1,r1[1:<R1.segments-1>]}
N 3890 720 3890 740 {bus=true lab=r1[1:<R1.segments-1>],tr3}
N 3900 580 3900 600 {lab=vr1}
N 3900 600 3900 630 {lab=vr1}
N 3900 600 3960 600 {lab=vr1}
N 3850 870 3870 870 {lab=VSS}
N 3890 820 3890 840 {bus=true lab=tr3,rt3[1]}
N 3890 900 3890 920 {bus=true lab=rt3[1],tr2}
N 3900 750 3900 780 {lab=tr3}
N 3900 780 3900 810 {lab=tr3}
N 3900 780 4160 780 {lab=tr3}
N 4160 780 4160 840 {lab=tr3}
N 3900 930 3900 960 {lab=tr2}
N 3900 960 4160 960 {lab=tr2}
N 3860 1020 3880 1020 {lab=VSS}
N 3900 960 3900 990 {lab=tr2}
N 4160 900 4160 960 {lab=tr2}
N 4160 960 4160 990 {lab=tr2}
N 3860 1140 3880 1140 {lab=VSS}
N 3900 1050 3900 1080 {lab=tr1}
N 3900 1080 3900 1110 {lab=tr1}
N 4160 1050 4160 1080 {lab=tr1}
N 4160 1080 4160 1110 {lab=tr1}
N 3900 1080 4030 1080 {lab=tr1}
N 4030 1080 4160 1080 {lab=tr1}
N 3860 1260 3880 1260 {lab=VSS}
N 3900 1170 3900 1200 {lab=tr0}
N 3900 1200 3900 1230 {lab=tr0}
N 4160 1170 4160 1200 {lab=tr0}
N 4160 1200 4160 1230 {lab=tr0}
N 3900 1200 4030 1200 {lab=tr0}
N 4030 1200 4160 1200 {lab=tr0}
N 3900 1290 3900 1340 {lab=VSS}
N 4160 1290 4160 1340 {lab=VSS}
N 4200 870 4250 870 {lab=TRIM[3]}
N 4260 780 4260 880 {bus=true lab=TRIM[3:0]}
N 4200 1020 4250 1020 {lab=TRIM[2]}
N 4260 880 4260 1030 {bus=true lab=TRIM[3:0]}
N 4200 1140 4250 1140 {lab=TRIM[1]}
N 4260 1030 4260 1150 {bus=true lab=TRIM[3:0]}
N 4200 1260 4250 1260 {lab=TRIM[0]}
N 4260 1150 4260 1270 {bus=true lab=TRIM[3:0]}
N 4550 110 4570 110 {lab=VSS}
N 4590 60 4590 80 {bus=true lab=VDD,rmp[1:<Mp.degeneration-1>]}
N 4590 140 4590 160 {bus=true lab=rmp[1:<Mp.degeneration-1>],s_mp}
N 4600 0 4600 50 {lab=VDD}
N 4600 170 4600 400 {lab=s_mp}
N 4520 430 4560 430 {lab=vgp}
N 4600 460 4600 490 {lab=vmp}
N 4600 490 4600 520 {lab=vmp}
N 4520 550 4560 550 {lab=vcp}
N 4810 110 4830 110 {lab=VSS}
N 4850 60 4850 80 {bus=true lab=VDD,rmc[1:<Mc.degeneration-1>]}
N 4850 140 4850 160 {bus=true lab=rmc[1:<Mc.degeneration-1>],s_mc}
N 4860 0 4860 50 {lab=VDD}
N 4860 170 4860 400 {lab=s_mc}
N 4780 430 4820 430 {lab=vout}
N 4860 460 4860 490 {lab=vmc}
N 4860 490 4860 520 {lab=vmc}
N 4780 550 4820 550 {lab=vcp}
N 4600 580 4600 640 {lab=VREF}
N 4600 640 4860 640 {lab=VREF}
N 4860 580 4860 640 {lab=VREF}
N 4860 640 5010 640 {lab=VREF}
N 4960 760 4980 760 {lab=VSS}
N 5000 710 5000 730 {bus=true lab=VREF,r2[1:<R2.segments-1>]}
N 5000 790 5000 810 {bus=true lab=r2[1:<R2.segments-1>],VSS}
N 5010 640 5010 700 {lab=VREF}
N 5010 820 5010 1340 {lab=VSS}
N 5010 640 5110 640 {lab=VREF}
N -160 0 120 0 {lab=VDD}
N 120 0 240 0 {lab=VDD}
N 240 0 300 0 {lab=VDD}
N 300 0 880 0 {lab=VDD}
N 880 0 1000 0 {lab=VDD}
N 1000 0 1060 0 {lab=VDD}
N 1060 0 1800 0 {lab=VDD}
N 1800 0 2100 0 {lab=VDD}
N 2100 0 2400 0 {lab=VDD}
N 2400 0 2800 0 {lab=VDD}
N 2800 0 3100 0 {lab=VDD}
N 3100 0 3400 0 {lab=VDD}
N 3400 0 3570 0 {lab=VDD}
N 3570 0 3630 0 {lab=VDD}
N 3630 0 3900 0 {lab=VDD}
N 3900 0 4600 0 {lab=VDD}
N 4600 0 4860 0 {lab=VDD}
N 4860 0 5240 0 {lab=VDD}
N -160 1340 120 1340 {lab=VSS}
N 120 1340 440 1340 {lab=VSS}
N 440 1340 680 1340 {lab=VSS}
N 680 1340 880 1340 {lab=VSS}
N 880 1340 1200 1340 {lab=VSS}
N 1200 1340 1460 1340 {lab=VSS}
N 1460 1340 1800 1340 {lab=VSS}
N 1800 1340 2100 1340 {lab=VSS}
N 2100 1340 2400 1340 {lab=VSS}
N 2400 1340 2800 1340 {lab=VSS}
N 2800 1340 3250 1340 {lab=VSS}
N 3250 1340 3900 1340 {lab=VSS}
N 3900 1340 4160 1340 {lab=VSS}
N 4160 1340 5010 1340 {lab=VSS}
N 5010 1340 5240 1340 {lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 90 230 0 0 {name=MPA[1:<pullup.stack>] L=<pullup.l> W=<pullup.w> body=VDD nf=1 mult=1 model=<pullup.model> spiceprefix=X}
C {lab_pin.sym} 110 180 0 0 {name=l1 sig_type=std_logic lab=VDD,pa[1:<pullup.stack-1>]}
C {bus_connect.sym} 110 180 0 0 {name=t1 lab=VDD}
C {lab_pin.sym} 110 280 0 0 {name=l2 sig_type=std_logic lab=pa[1:<pullup.stack-1>],pa_b}
C {bus_connect.sym} 110 280 1 0 {name=t2 lab=pa_b}
C {lab_pin.sym} 30 230 0 0 {name=l3 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 400 0 0 {name=MDA L=<Md.l> W=<Md.w> body=VDD nf=1 mult=1 model=<Md.model> spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 270 110 3 0 {name=CCA L=<Cc.l> W=<Cc.w> body=VDD nf=1 mult=1 model=<Cc.model> spiceprefix=X}
C {lab_wire.sym} 190 470 0 0 {name=l4 sig_type=std_logic lab=vsc}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 640 0 0 {name=MSC L=<Msc.l> W=<Msc.w> body=VSS nf=1 mult=1 model=<Msc.model> spiceprefix=X}
C {lab_pin.sym} 40 640 0 0 {name=l5 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 420 640 0 0 {name=MK2 L=<Mkc.l> W=<Mkc.w> body=VSS nf=1 mult=1 model=<Mkc.model> spiceprefix=X}
C {lab_pin.sym} 440 560 0 1 {name=l6 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 660 640 0 0 {name=MK3 L=<Mkg.l> W=<Mkg.w> body=VSS nf=1 mult=1 model=<Mkg.model> spiceprefix=X}
C {lab_pin.sym} 680 560 0 1 {name=l7 sig_type=std_logic lab=vgp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 850 230 0 0 {name=MPB[1:<pullup.stack>] L=<pullup.l> W=<pullup.w> body=VDD nf=1 mult=1 model=<pullup.model> spiceprefix=X}
C {lab_pin.sym} 870 180 0 0 {name=l8 sig_type=std_logic lab=VDD,pb[1:<pullup.stack-1>]}
C {bus_connect.sym} 870 180 0 0 {name=t3 lab=VDD}
C {lab_pin.sym} 870 280 0 0 {name=l9 sig_type=std_logic lab=pb[1:<pullup.stack-1>],pb_b}
C {bus_connect.sym} 870 280 1 0 {name=t4 lab=pb_b}
C {lab_pin.sym} 790 230 0 0 {name=l10 sig_type=std_logic lab=vtb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 860 400 0 0 {name=MDB L=<Md.l> W=<Md.w> body=VDD nf=1 mult=1 model=<Md.model> spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1030 110 3 0 {name=CCB L=<Cu.l> W=<Cu.w> body=VDD nf=1 mult=1 model=<Cu.model> spiceprefix=X}
C {lab_wire.sym} 950 470 0 0 {name=l11 sig_type=std_logic lab=vsu}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 860 640 0 0 {name=MSN L=<Msn.l> W=<Msn.w> body=VSS nf=1 mult=1 model=<Msn.model> spiceprefix=X}
C {lab_pin.sym} 800 640 0 0 {name=l12 sig_type=std_logic lab=vr1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1180 600 0 0 {name=MPASS L=<Mpass.l> W=<Mpass.w> body=VSS nf=1 mult=1 model=<Mpass.model> spiceprefix=X}
C {lab_pin.sym} 1200 530 0 1 {name=l13 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1180 720 0 0 {name=MGATE L=<Mgate.l> W=<Mgate.w> body=VSS nf=1 mult=1 model=<Mgate.model> spiceprefix=X}
C {lab_wire.sym} 1200 660 0 0 {name=l14 sig_type=std_logic lab=vry}
C {lab_pin.sym} 1120 720 0 0 {name=l15 sig_type=std_logic lab=vgp}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1180 840 0 0 {name=MRN[<Mrn.units>:1] L=<nunit.l> W=<nunit.w> body=VSS nf=1 mult=1 model=<nunit.model> spiceprefix=X}
C {lab_wire.sym} 1200 780 0 0 {name=l16 sig_type=std_logic lab=vrx}
C {lab_pin.sym} 1120 840 0 0 {name=l17 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1440 600 0 0 {name=MVD L=<Mvd.l> W=<Mvd.w> body=VSS nf=1 mult=1 model=<Mvd.model> spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l18 sig_type=std_logic lab=vda}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1440 720 0 0 {name=MVDN L=<Mvdn.l> W=<Mvdn.w> body=VSS nf=1 mult=1 model=<Mvdn.model> spiceprefix=X}
C {lab_wire.sym} 1460 660 0 0 {name=l19 sig_type=std_logic lab=vdx}
C {lab_pin.sym} 1380 720 0 0 {name=l20 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1790 110 2 1 {name=RB[1:<Rb.segments>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 1750 110 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1790 60 0 0 {name=l22 sig_type=std_logic lab=VDD,rb[1:<Rb.segments-1>]}
C {bus_connect.sym} 1790 60 0 0 {name=t5 lab=VDD}
C {lab_pin.sym} 1790 160 0 0 {name=l23 sig_type=std_logic lab=rb[1:<Rb.segments-1>],vrb}
C {bus_connect.sym} 1790 160 1 0 {name=t6 lab=vrb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1780 260 0 0 {name=MBP L=<Mbp.l> W=<Mbp.w> body=VDD nf=1 mult=1 model=<Mbp.model> spiceprefix=X}
C {lab_pin.sym} 1740 330 0 0 {name=l24 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1780 760 0 0 {name=MBN[<Mbn.units>:1] L=<nunit.l> W=<nunit.w> body=VSS nf=1 mult=1 model=<nunit.model> spiceprefix=X}
C {lab_pin.sym} 1720 760 0 0 {name=l25 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2090 110 2 1 {name=RM1[1:<M1.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 2050 110 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2090 60 0 0 {name=l27 sig_type=std_logic lab=VDD,rm1[1:<M1.degeneration-1>]}
C {bus_connect.sym} 2090 60 0 0 {name=t7 lab=VDD}
C {lab_pin.sym} 2090 160 0 0 {name=l28 sig_type=std_logic lab=rm1[1:<M1.degeneration-1>],s_m1}
C {bus_connect.sym} 2090 160 1 0 {name=t8 lab=s_m1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2120 260 0 1 {name=M1[<M1.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2120 400 0 1 {name=M1C[<M1.units>:1] L=<pcascode.l> W=<pcascode.w> body=VDD nf=1 mult=1 model=<pcascode.model> spiceprefix=X}
C {lab_wire.sym} 2100 320 0 0 {name=l29 sig_type=std_logic lab=vm1}
C {lab_pin.sym} 2180 400 0 1 {name=l30 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2390 110 2 1 {name=RM2[1:<M2.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 2350 110 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 60 0 0 {name=l32 sig_type=std_logic lab=VDD,rm2[1:<M2.degeneration-1>]}
C {bus_connect.sym} 2390 60 0 0 {name=t9 lab=VDD}
C {lab_pin.sym} 2390 160 0 0 {name=l33 sig_type=std_logic lab=rm2[1:<M2.degeneration-1>],s_m2}
C {bus_connect.sym} 2390 160 1 0 {name=t10 lab=s_m2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2380 260 0 0 {name=M2[<M2.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2380 400 0 0 {name=M2C[<M2.units>:1] L=<pcascode.l> W=<pcascode.w> body=VDD nf=1 mult=1 model=<pcascode.model> spiceprefix=X}
C {lab_wire.sym} 2400 320 0 1 {name=l34 sig_type=std_logic lab=vm2}
C {lab_pin.sym} 2320 400 0 0 {name=l35 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 2330 500 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2120 760 0 1 {name=M3[<M3.units>:1] L=<nunit.l> W=<nunit.w> body=VSS nf=1 mult=1 model=<nunit.model> spiceprefix=X}
C {lab_wire.sym} 2280 760 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2380 760 0 0 {name=M4[<M4.units>:1] L=<nunit.l> W=<nunit.w> body=VSS nf=1 mult=1 model=<nunit.model> spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2390 890 2 1 {name=RS[1:<Rs.segments>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 2350 890 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 840 0 0 {name=l39 sig_type=std_logic lab=vrs,rs[1:<Rs.segments-1>]}
C {bus_connect.sym} 2390 840 0 0 {name=t11 lab=vrs}
C {lab_pin.sym} 2390 940 0 0 {name=l40 sig_type=std_logic lab=rs[1:<Rs.segments-1>],VSS}
C {bus_connect.sym} 2390 940 1 0 {name=t12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2790 110 2 1 {name=RMCB[1:<Mcb.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 2750 110 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2790 60 0 0 {name=l42 sig_type=std_logic lab=VDD,rmcb[1:<Mcb.degeneration-1>]}
C {bus_connect.sym} 2790 60 0 0 {name=t13 lab=VDD}
C {lab_pin.sym} 2790 160 0 0 {name=l43 sig_type=std_logic lab=rmcb[1:<Mcb.degeneration-1>],s_mcb}
C {bus_connect.sym} 2790 160 1 0 {name=t14 lab=s_mcb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2780 260 0 0 {name=MCB[<Mcb.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {lab_pin.sym} 2720 260 0 0 {name=l44 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2820 700 0 1 {name=MTD[<Mtd.units>:1] L=<tunit.l> W=<tunit.w> body=VSS nf=1 mult=1 model=<tunit.model> spiceprefix=X}
C {lab_wire.sym} 2800 560 0 0 {name=l45 sig_type=std_logic lab=vtb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3110 230 0 1 {name=MLA[1:<load.stack>] L=<load.l> W=<load.w> body=VDD nf=1 mult=1 model=<load.model> spiceprefix=X}
C {lab_pin.sym} 3090 180 0 0 {name=l46 sig_type=std_logic lab=VDD,la[1:<load.stack-1>]}
C {bus_connect.sym} 3090 180 0 0 {name=t15 lab=VDD}
C {lab_pin.sym} 3090 280 0 0 {name=l47 sig_type=std_logic lab=la[1:<load.stack-1>],vda}
C {bus_connect.sym} 3090 280 1 0 {name=t16 lab=vda}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3370 230 0 0 {name=MLB[1:<load.stack>] L=<load.l> W=<load.w> body=VDD nf=1 mult=1 model=<load.model> spiceprefix=X}
C {lab_pin.sym} 3390 180 0 1 {name=l48 sig_type=std_logic lab=VDD,lb[1:<load.stack-1>]}
C {bus_connect.sym} 3390 180 0 0 {name=t17 lab=VDD}
C {lab_pin.sym} 3390 280 0 1 {name=l49 sig_type=std_logic lab=lb[1:<load.stack-1>],vout}
C {bus_connect.sym} 3390 280 1 0 {name=t18 lab=vout}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3080 500 0 0 {name=MA[<pair.units>:1] L=<pair.l> W=<pair.w> body=VSS nf=1 mult=1 model=<pair.model> spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3420 500 0 1 {name=MB[<pair.units>:1] L=<pair.l> W=<pair.w> body=VSS nf=1 mult=1 model=<pair.model> spiceprefix=X}
C {lab_pin.sym} 3020 500 0 0 {name=l50 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 3480 500 0 1 {name=l51 sig_type=std_logic lab=vgn}
C {lab_wire.sym} 3180 600 0 0 {name=l52 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3230 700 0 0 {name=MT[<Mt.units>:1] L=<tunit.l> W=<tunit.w> body=VSS nf=1 mult=1 model=<tunit.model> spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3230 830 0 0 {name=MTL[<Mtl.units>:1] L=<nunit.l> W=<nunit.w> body=VSS nf=1 mult=1 model=<nunit.model> spiceprefix=X}
C {lab_wire.sym} 3250 770 0 1 {name=l53 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 3170 830 0 0 {name=l54 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3600 110 3 0 {name=MCAP[<cap.units>:1] L=<cap.l> W=<cap.w> body=VDD nf=1 mult=1 model=<cap.model> spiceprefix=X}
C {lab_wire.sym} 3500 430 0 0 {name=l55 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3890 110 2 1 {name=RM5[1:<M5.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3850 110 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3890 60 0 0 {name=l57 sig_type=std_logic lab=VDD,rm5[1:<M5.degeneration-1>]}
C {bus_connect.sym} 3890 60 0 0 {name=t19 lab=VDD}
C {lab_pin.sym} 3890 160 0 0 {name=l58 sig_type=std_logic lab=rm5[1:<M5.degeneration-1>],s_m5}
C {bus_connect.sym} 3890 160 1 0 {name=t20 lab=s_m5}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3880 430 0 0 {name=M5[<M5.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3880 550 0 0 {name=M5C[<M5.units>:1] L=<pcascode.l> W=<pcascode.w> body=VDD nf=1 mult=1 model=<pcascode.model> spiceprefix=X}
C {lab_wire.sym} 3900 490 0 1 {name=l59 sig_type=std_logic lab=vm5}
C {lab_pin.sym} 3820 550 0 0 {name=l60 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3890 690 2 1 {name=R1[1:<R1.segments>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3850 690 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3890 640 0 0 {name=l62 sig_type=std_logic lab=vr1,r1[1:<R1.segments-1>]}
C {bus_connect.sym} 3890 640 0 0 {name=t21 lab=vr1}
C {lab_pin.sym} 3890 740 0 0 {name=l63 sig_type=std_logic lab=r1[1:<R1.segments-1>],tr3}
C {bus_connect.sym} 3890 740 1 0 {name=t22 lab=tr3}
C {lab_pin.sym} 3960 600 0 1 {name=l64 sig_type=std_logic lab=vr1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3890 870 2 1 {name=RT3[1:2] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3850 870 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3890 820 0 0 {name=l66 sig_type=std_logic lab=tr3,rt3[1]}
C {bus_connect.sym} 3890 820 0 0 {name=t23 lab=tr3}
C {lab_pin.sym} 3890 920 0 0 {name=l67 sig_type=std_logic lab=rt3[1],tr2}
C {bus_connect.sym} 3890 920 1 0 {name=t24 lab=tr2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 4180 870 0 1 {name=MSW3 L=<Mtrim.l> W=<Mtrim.w> body=VSS nf=1 mult=1 model=<Mtrim.model> spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3900 1020 2 1 {name=RT2 L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3860 1020 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 4180 1020 0 1 {name=MSW2 L=<Mtrim.l> W=<Mtrim.w> body=VSS nf=1 mult=1 model=<Mtrim.model> spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3900 1140 2 1 {name=RT1[2:1] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3860 1140 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 4180 1140 0 1 {name=MSW1 L=<Mtrim.l> W=<Mtrim.w> body=VSS nf=1 mult=1 model=<Mtrim.model> spiceprefix=X}
C {lab_wire.sym} 4030 1080 0 0 {name=l70 sig_type=std_logic lab=tr1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3900 1260 2 1 {name=RT0[4:1] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 3860 1260 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 4180 1260 0 1 {name=MSW0 L=<Mtrim.l> W=<Mtrim.w> body=VSS nf=1 mult=1 model=<Mtrim.model> spiceprefix=X}
C {lab_wire.sym} 4030 1200 0 0 {name=l72 sig_type=std_logic lab=tr0}
C {ipin.sym} 4260 780 1 0 {name=p1 lab=TRIM[3:0]}
C {bus_connect.sym} 4260 880 3 0 {name=t25 lab=TRIM[3]}
C {bus_connect.sym} 4260 1030 3 0 {name=t26 lab=TRIM[2]}
C {bus_connect.sym} 4260 1150 3 0 {name=t27 lab=TRIM[1]}
C {bus_connect.sym} 4260 1270 3 0 {name=t28 lab=TRIM[0]}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4590 110 2 1 {name=RMP[1:<Mp.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 4550 110 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4590 60 0 0 {name=l74 sig_type=std_logic lab=VDD,rmp[1:<Mp.degeneration-1>]}
C {bus_connect.sym} 4590 60 0 0 {name=t29 lab=VDD}
C {lab_pin.sym} 4590 160 0 0 {name=l75 sig_type=std_logic lab=rmp[1:<Mp.degeneration-1>],s_mp}
C {bus_connect.sym} 4590 160 1 0 {name=t30 lab=s_mp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 4580 430 0 0 {name=MP[<Mp.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {lab_pin.sym} 4520 430 0 0 {name=l76 sig_type=std_logic lab=vgp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 4580 550 0 0 {name=MPC[<Mp.units>:1] L=<pcascode.l> W=<pcascode.w> body=VDD nf=1 mult=1 model=<pcascode.model> spiceprefix=X}
C {lab_wire.sym} 4600 490 0 1 {name=l77 sig_type=std_logic lab=vmp}
C {lab_pin.sym} 4520 550 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4850 110 2 1 {name=RMC[1:<Mc.degeneration>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 4810 110 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4850 60 0 0 {name=l80 sig_type=std_logic lab=VDD,rmc[1:<Mc.degeneration-1>]}
C {bus_connect.sym} 4850 60 0 0 {name=t31 lab=VDD}
C {lab_pin.sym} 4850 160 0 0 {name=l81 sig_type=std_logic lab=rmc[1:<Mc.degeneration-1>],s_mc}
C {bus_connect.sym} 4850 160 1 0 {name=t32 lab=s_mc}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 4840 430 0 0 {name=MC[<Mc.units>:1] L=<punit.l> W=<punit.w> body=VDD nf=1 mult=1 model=<punit.model> spiceprefix=X}
C {lab_pin.sym} 4780 430 0 0 {name=l82 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 4840 550 0 0 {name=MCC[<Mc.units>:1] L=<pcascode.l> W=<pcascode.w> body=VDD nf=1 mult=1 model=<pcascode.model> spiceprefix=X}
C {lab_wire.sym} 4860 490 0 1 {name=l83 sig_type=std_logic lab=vmc}
C {lab_pin.sym} 4780 550 0 0 {name=l84 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 5000 760 2 1 {name=R2[1:<R2.segments>] L=<segment.l> model=<segment.model> spiceprefix=X mult=1}
C {lab_pin.sym} 4960 760 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5000 710 0 0 {name=l86 sig_type=std_logic lab=VREF,r2[1:<R2.segments-1>]}
C {bus_connect.sym} 5000 710 0 0 {name=t33 lab=VREF}
C {lab_pin.sym} 5000 810 0 0 {name=l87 sig_type=std_logic lab=r2[1:<R2.segments-1>],VSS}
C {bus_connect.sym} 5000 810 1 0 {name=t34 lab=VSS}
C {opin.sym} 5110 640 0 0 {name=p2 lab=VREF}
C {iopin.sym} -160 0 2 0 {name=p3 lab=VDD}
C {iopin.sym} -160 1340 2 0 {name=p4 lab=VSS}
