v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dlatch.sch  static D-latch, transparent while CLK is high
------------------------------------------------------------} -300 -560 0 0 0.35 0.35 {}
T {Both clock phases come from two local inverters, so the latch opens only after
clk_inv and clk_buf have switched. That delay keeps Q from moving before the
encoder registers have captured on the same rising edge.} -300 -470 0 0 0.25 0.25 {}
T {The input and feedback gates are transmission gates, so store is driven by one
of them in either phase and no node floats while the latch holds.} -300 -400 0 0 0.25 0.25 {}
T {ports} -300 -340 0 0 0.3 0.3 {}
T {clock inverters} -20 -300 0 0 0.3 0.3 {}
T {input gate} 780 -300 0 0 0.3 0.3 {}
T {storage inverter} 1180 -300 0 0 0.3 0.3 {}
T {clocked feedback} 1580 -440 0 0 0.3 0.3 {}
T {output inverter} 1980 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=CLK}
C {opin.sym} -300 -120 0 0 {name=p5 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, light CLK load} 90 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=clk_inv}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, CLK load about 1 fF} 90 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=clk_inv}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the two gates} 490 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=clk_inv}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=clk_buf}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, second stage of opening delay} 490 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=clk_inv}
C {lab_pin.sym} 420 70 0 1 {name=l14 lab=clk_buf}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes a falling D within the high phase} 890 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -100 0 0 {name=l17 lab=clk_buf}
C {lab_pin.sym} 820 -130 0 1 {name=l18 lab=D}
C {lab_pin.sym} 820 -100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -70 0 1 {name=l20 lab=store}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes a rising D, same width as MN3} 890 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l21 lab=clk_inv}
C {lab_pin.sym} 820 70 0 1 {name=l22 lab=store}
C {lab_pin.sym} 820 100 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 130 0 1 {name=l24 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS} 1290 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 lab=store}
C {lab_pin.sym} 1220 -130 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l28 lab=store_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small load on store} 1290 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l29 lab=store}
C {lab_pin.sym} 1220 70 0 1 {name=l30 lab=store_b}
C {lab_pin.sym} 1220 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, weak against the input gate} 1690 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -240 0 0 {name=l33 lab=store_b}
C {lab_pin.sym} 1620 -270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -240 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 -210 0 1 {name=l36 lab=keep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, weak against the input gate} 1690 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 240 0 0 {name=l37 lab=store_b}
C {lab_pin.sym} 1620 210 0 1 {name=l38 lab=keep}
C {lab_pin.sym} 1620 240 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 270 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum feedback gate} 1690 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -100 0 0 {name=l41 lab=clk_inv}
C {lab_pin.sym} 1620 -130 0 1 {name=l42 lab=keep}
C {lab_pin.sym} 1620 -100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 -70 0 1 {name=l44 lab=store}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum feedback gate} 1690 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 100 0 0 {name=l45 lab=clk_buf}
C {lab_pin.sym} 1620 70 0 1 {name=l46 lab=store}
C {lab_pin.sym} 1620 100 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 130 0 1 {name=l48 lab=keep}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 10 fF of wire and one gate} 2090 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -100 0 0 {name=l49 lab=store_b}
C {lab_pin.sym} 2020 -130 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2020 -70 0 1 {name=l52 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 10 fF of wire and one gate} 2090 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 100 0 0 {name=l53 lab=store_b}
C {lab_pin.sym} 2020 70 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 2020 100 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 130 0 1 {name=l56 lab=VSS}
