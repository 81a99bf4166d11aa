v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -200 -600 0 1 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -200 -560 0 1 {name=l2 sig_type=std_logic lab=inn}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=strobeb}
C {lab_pin.sym} -200 -520 0 1 {name=l3 sig_type=std_logic lab=strobeb}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=rst}
C {lab_pin.sym} -200 -480 0 1 {name=l4 sig_type=std_logic lab=rst}
C {opin.sym} -200 -440 0 0 {name=p5 lab=q}
C {lab_pin.sym} -200 -440 0 0 {name=l5 sig_type=std_logic lab=q}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} -200 -400 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -200 -360 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=strobeb}
T {tail switch, 4 um: 6 um saves 0.25 ns at slow with vcm 0.40 V but raises the latch referral at fast by about 14 %} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 150 0 0 {name=M2 l=0.5u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 120 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -130 180 0 1 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} -130 150 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 150 0 0 {name=l15 sig_type=std_logic lab=inp}
T {15 um2 and W/L 60: low overdrive at fast gives the gain that holds the latch's mismatch down, and the decision at slow still takes under 3 ns} -90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 150 0 0 {name=M3 l=0.5u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 180 0 1 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 170 150 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 150 0 0 {name=l19 sig_type=std_logic lab=inn}
T {matches M2} 210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 300 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 270 0 1 {name=l20 sig_type=std_logic lab=da}
C {lab_pin.sym} -130 330 0 1 {name=l21 sig_type=std_logic lab=outa}
C {lab_pin.sym} -130 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 300 0 0 {name=l23 sig_type=std_logic lab=outb}
T {output node large against the SR latch load, mismatch referred by about 0.31 at fast} -90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=M5 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l24 sig_type=std_logic lab=db}
C {lab_pin.sym} 170 330 0 1 {name=l25 sig_type=std_logic lab=outb}
C {lab_pin.sym} 170 300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 300 0 0 {name=l27 sig_type=std_logic lab=outa}
T {matches M4} 210 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 450 0 0 {name=M6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 420 0 1 {name=l28 sig_type=std_logic lab=outa}
C {lab_pin.sym} -130 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 450 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 450 0 0 {name=l31 sig_type=std_logic lab=outb}
T {0.3 um long: latch mismatch, referred to the input by about 0.22 at fast} -90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 450 0 0 {name=M7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l32 sig_type=std_logic lab=outb}
C {lab_pin.sym} 170 480 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 450 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 450 0 0 {name=l35 sig_type=std_logic lab=outa}
T {matches M6} 210 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 170 0 1 {name=l36 sig_type=std_logic lab=da}
C {lab_pin.sym} -430 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 200 0 0 {name=l39 sig_type=std_logic lab=strobeb}
T {reset low within phase 2} -390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l40 sig_type=std_logic lab=db}
C {lab_pin.sym} 470 230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 200 0 0 {name=l43 sig_type=std_logic lab=strobeb}
T {matches M8} 510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 370 0 1 {name=l44 sig_type=std_logic lab=outa}
C {lab_pin.sym} -430 430 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 400 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 400 0 0 {name=l47 sig_type=std_logic lab=strobeb}
T {reset low: hold state of the NOR latch} -390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l48 sig_type=std_logic lab=outb}
C {lab_pin.sym} 470 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 400 0 0 {name=l51 sig_type=std_logic lab=strobeb}
T {matches M10} 510 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l53 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l55 sig_type=std_logic lab=outa}
T {1 um, like the rest of the stack: small gate load on outa, at the supply end} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l56 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 130 0 1 {name=l57 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l59 sig_type=std_logic lab=rst}
T {rst clears q} 860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l60 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 230 0 1 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l63 sig_type=std_logic lab=qb}
T {three-high stack at 1 um: q rises 0.4 ns after qb falls at slow, against 1 ns at 0.3 um} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l64 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 380 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 350 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 350 0 0 {name=l67 sig_type=std_logic lab=outa}
T {0.5 um: pulls q low against the wider stack, small gate load on outa} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l68 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 380 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 350 0 0 {name=l71 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l72 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 380 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 350 0 0 {name=l75 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l77 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1320 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l79 sig_type=std_logic lab=outb}
T {same load on outb as M12 on outa} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l80 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1320 130 0 1 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 100 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l83 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l84 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 380 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 350 0 0 {name=l87 sig_type=std_logic lab=outb}
T {same load on outb as M15 on outa} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l88 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 380 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 350 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 350 0 0 {name=l91 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=M22 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l92 sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 580 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 550 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 550 0 0 {name=l95 sig_type=std_logic lab=outa}
T {half of M15 with drain and source on the opposite state: cancels the state-dependent gate load (hysteresis)} 760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=M23 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l96 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 580 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 550 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 550 0 0 {name=l99 sig_type=std_logic lab=outb}
T {matches M22 for outb} 1260 540 0 0 0.2 0.2 {}
T {estimated wire loads, Metal1 at 0.15 fF/um} -40 700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l200 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 830 0 0 {name=l201 sig_type=std_logic lab=vss}
T {inp to the pair gate, 10 um} 30 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 280 800 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l202 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 830 0 0 {name=l203 sig_type=std_logic lab=vss}
T {matches C1} 310 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 800 0 0 {name=C3 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l204 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 830 0 0 {name=l205 sig_type=std_logic lab=vss}
T {tail along both 30 um pair sources, 30 um} 590 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=C4 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l206 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 840 830 0 0 {name=l207 sig_type=std_logic lab=vss}
T {strobeb over the tail and reset gates, 30 um} 870 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 910 0 0 {name=C5 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 0 880 0 0 {name=l208 sig_type=std_logic lab=da}
C {lab_pin.sym} 0 940 0 0 {name=l209 sig_type=std_logic lab=vss}
T {along the pair drain to the latch source, 30 um} 30 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 280 910 0 0 {name=C6 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l210 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 940 0 0 {name=l211 sig_type=std_logic lab=vss}
T {matches C5} 310 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 910 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 880 0 0 {name=l212 sig_type=std_logic lab=outa}
C {lab_pin.sym} 560 940 0 0 {name=l213 sig_type=std_logic lab=vss}
T {latch cross-over, resets and SR inputs, 20 um} 590 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 910 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 880 0 0 {name=l214 sig_type=std_logic lab=outb}
C {lab_pin.sym} 840 940 0 0 {name=l215 sig_type=std_logic lab=vss}
T {matches C7} 870 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1020 0 0 {name=C9 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 0 990 0 0 {name=l216 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 1050 0 0 {name=l217 sig_type=std_logic lab=vss}
T {SR latch to the port, 10 um} 30 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 280 1020 0 0 {name=C10 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 280 990 0 0 {name=l218 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 1050 0 0 {name=l219 sig_type=std_logic lab=vss}
T {matches C9} 310 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 1020 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 990 0 0 {name=l220 sig_type=std_logic lab=rst}
C {lab_pin.sym} 560 1050 0 0 {name=l221 sig_type=std_logic lab=vss}
T {rst to two SR gates, 7 um} 590 1030 0 0 0.15 0.15 {}
