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
N -20 -100 -40 -100 {lab=CLK}
N -40 -100 -40 0 {lab=CLK}
N -40 0 -40 100 {lab=CLK}
N -40 100 -20 100 {lab=CLK}
N 20 -70 20 0 {lab=clk_inv}
N 20 0 20 70 {lab=clk_inv}
N 20 -100 20 -130 {lab=VDD}
N 20 100 20 130 {lab=VSS}
N 20 -130 20 -170 {lab=VDD}
N 20 130 20 170 {lab=VSS}
N -120 0 -40 0 {lab=CLK}
N 380 -100 360 -100 {lab=clk_inv}
N 360 -100 360 0 {lab=clk_inv}
N 360 0 360 100 {lab=clk_inv}
N 360 100 380 100 {lab=clk_inv}
N 420 -70 420 0 {lab=clk_buf}
N 420 0 420 70 {lab=clk_buf}
N 420 -100 420 -130 {lab=VDD}
N 420 100 420 130 {lab=VSS}
N 420 -130 420 -170 {lab=VDD}
N 420 130 420 170 {lab=VSS}
N 20 0 360 0 {lab=clk_inv}
N 360 -100 360 -300 {lab=clk_inv}
N 420 0 760 0 {lab=clk_buf}
N 760 0 760 300 {lab=clk_buf}
N 840 0 950 0 {lab=D}
N 970 -130 950 -130 {lab=D}
N 1030 -130 1050 -130 {lab=store}
N 970 130 950 130 {lab=D}
N 1030 130 1050 130 {lab=store}
N 950 -130 950 0 {lab=D}
N 950 0 950 130 {lab=D}
N 1050 -130 1050 0 {lab=store}
N 1050 0 1050 130 {lab=store}
N 1000 -130 1000 -20 {lab=VDD}
N 1000 130 1000 20 {lab=VSS}
N 1000 -170 1000 -300 {lab=clk_inv}
N 1000 170 1000 300 {lab=clk_buf}
N 1480 -100 1460 -100 {lab=store}
N 1460 -100 1460 0 {lab=store}
N 1460 0 1460 100 {lab=store}
N 1460 100 1480 100 {lab=store}
N 1520 -70 1520 0 {lab=store_b}
N 1520 0 1520 70 {lab=store_b}
N 1520 -100 1520 -130 {lab=VDD}
N 1520 100 1520 130 {lab=VSS}
N 1520 -130 1520 -170 {lab=VDD}
N 1520 130 1520 170 {lab=VSS}
N 1050 0 1460 0 {lab=store}
N 1880 -100 1860 -100 {lab=store_b}
N 1860 -100 1860 0 {lab=store_b}
N 1860 0 1860 100 {lab=store_b}
N 1860 100 1880 100 {lab=store_b}
N 1920 -70 1920 0 {lab=Q}
N 1920 0 1920 70 {lab=Q}
N 1920 -100 1920 -130 {lab=VDD}
N 1920 100 1920 130 {lab=VSS}
N 1920 -130 1920 -170 {lab=VDD}
N 1920 130 1920 170 {lab=VSS}
N 1520 0 1860 0 {lab=store_b}
N 1920 0 2000 0 {lab=Q}
N 2380 -100 2360 -100 {lab=store_b}
N 2360 -100 2360 0 {lab=store_b}
N 2360 0 2360 100 {lab=store_b}
N 2360 100 2380 100 {lab=store_b}
N 2420 -70 2420 0 {lab=keep}
N 2420 0 2420 70 {lab=keep}
N 2420 -100 2420 -130 {lab=VDD}
N 2420 100 2420 130 {lab=VSS}
N 2420 -130 2420 -170 {lab=VDD}
N 2420 130 2420 170 {lab=VSS}
N 1860 100 1860 230 {lab=store_b}
N 1860 230 2360 230 {lab=store_b}
N 2360 230 2360 100 {lab=store_b}
N 2420 0 2850 0 {lab=keep}
N 2870 -130 2850 -130 {lab=keep}
N 2930 -130 2950 -130 {lab=store}
N 2870 130 2850 130 {lab=keep}
N 2930 130 2950 130 {lab=store}
N 2850 -130 2850 0 {lab=keep}
N 2850 0 2850 130 {lab=keep}
N 2950 0 2950 130 {lab=store}
N 2950 -130 2950 0 {lab=store}
N 2950 -130 2950 -230 {lab=store}
N 2950 -230 1050 -230 {lab=store}
N 1050 -230 1050 -130 {lab=store}
N 2900 -130 2900 -20 {lab=VSS}
N 2900 130 2900 20 {lab=VDD}
N 2900 -170 2900 -300 {lab=clk_inv}
N 2900 170 2900 300 {lab=clk_buf}
N 360 -300 1000 -300 {lab=clk_inv}
N 1000 -300 2900 -300 {lab=clk_inv}
N 760 300 1000 300 {lab=clk_buf}
N 1000 300 2900 300 {lab=clk_buf}
T {ports} -300 -340 0 0 0.3 0.3 {}
T {clock inverters} -40 -360 0 0 0.3 0.3 {}
T {twice the NMOS, light CLK load} 90 -110 0 0 0.2 0.2 {}
T {minimum, CLK load about 1 fF} 90 90 0 0 0.2 0.2 {}
T {drives the two gates} 490 -110 0 0 0.2 0.2 {}
T {minimum, second stage of opening delay} 490 90 0 0 0.2 0.2 {}
T {input gate} 920 -360 0 0 0.3 0.3 {}
T {passes a falling D within the high phase} 1070 140 0 0 0.2 0.2 {}
T {passes a rising D, same width as MN3} 1070 -160 0 0 0.2 0.2 {}
T {storage inverter} 1420 -360 0 0 0.3 0.3 {}
T {0.6u: store_b must turn the feedback before the latch closes at ss, -40 C} 1590 -110 0 0 0.2 0.2 {}
T {0.3u, half the PMOS} 1590 90 0 0 0.2 0.2 {}
T {output inverter} 1820 -360 0 0 0.3 0.3 {}
T {drives 10 fF of wire and one gate} 1990 -110 0 0 0.2 0.2 {}
T {drives 10 fF of wire and one gate} 1990 90 0 0 0.2 0.2 {}
T {clocked feedback} 2320 -360 0 0 0.3 0.3 {}
T {minimum, weak against the input gate} 2490 -110 0 0 0.2 0.2 {}
T {minimum, weak against the input gate} 2490 90 0 0 0.2 0.2 {}
T {minimum feedback gate} 2970 -160 0 0 0.2 0.2 {}
T {minimum feedback gate} 2970 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 3 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 1 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -150 3 1 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 150 1 1 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 840 0 0 0 {name=p3 lab=D}
C {ipin.sym} -120 0 0 0 {name=p4 lab=CLK}
C {opin.sym} 2000 0 0 0 {name=p5 lab=Q}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 170 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 1000 -20 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 1000 20 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1520 -170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1520 170 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1920 -170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1920 170 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 2420 -170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 2420 170 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 2900 -20 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 2900 20 0 1 {name=l14 lab=VDD}
C {lab_wire.sym} 640 -300 0 0 {name=l15 sig_type=std_logic lab=clk_inv}
C {lab_wire.sym} 900 300 0 0 {name=l16 sig_type=std_logic lab=clk_buf}
C {lab_wire.sym} 1400 0 0 0 {name=l17 sig_type=std_logic lab=store}
C {lab_wire.sym} 1800 0 0 0 {name=l18 sig_type=std_logic lab=store_b}
C {lab_wire.sym} 2800 0 0 0 {name=l19 sig_type=std_logic lab=keep}
