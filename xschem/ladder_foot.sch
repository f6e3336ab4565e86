v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
ladder_foot.sch  lower fifty units of the reference ladder
-------------------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
T {every unit is the slice's rppd unit, 20 x 1 um, 16.5 ohm with its
contacts, so that tap ratios hold with contacts counted} -300 -180 0 0 0.2 0.2 {}
T {No capacitor on FOOT. The slowest mode of the ladder peaks here,
and a capacitor stretched the recovery after kickback.} 120 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -280 -60 0 0 {name=p1 lab=FOOT}
C {devices/iopin.sym} -280 -30 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=RU1 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 10 0 0 {name=lt1 lab=FOOT}
C {devices/lab_pin.sym} 0 70 0 0 {name=lb1 lab=N49}
C {sg13g2_pr/rppd.sym} 60 40 0 0 {name=RU2 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 10 0 0 {name=lt2 lab=N49}
C {devices/lab_pin.sym} 60 70 0 0 {name=lb2 lab=N48}
C {sg13g2_pr/rppd.sym} 120 40 0 0 {name=RU3 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 10 0 0 {name=lt3 lab=N48}
C {devices/lab_pin.sym} 120 70 0 0 {name=lb3 lab=N47}
C {sg13g2_pr/rppd.sym} 180 40 0 0 {name=RU4 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 10 0 0 {name=lt4 lab=N47}
C {devices/lab_pin.sym} 180 70 0 0 {name=lb4 lab=N46}
C {sg13g2_pr/rppd.sym} 240 40 0 0 {name=RU5 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 10 0 0 {name=lt5 lab=N46}
C {devices/lab_pin.sym} 240 70 0 0 {name=lb5 lab=N45}
C {sg13g2_pr/rppd.sym} 300 40 0 0 {name=RU6 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 10 0 0 {name=lt6 lab=N45}
C {devices/lab_pin.sym} 300 70 0 0 {name=lb6 lab=N44}
C {sg13g2_pr/rppd.sym} 360 40 0 0 {name=RU7 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 10 0 0 {name=lt7 lab=N44}
C {devices/lab_pin.sym} 360 70 0 0 {name=lb7 lab=N43}
C {sg13g2_pr/rppd.sym} 420 40 0 0 {name=RU8 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 10 0 0 {name=lt8 lab=N43}
C {devices/lab_pin.sym} 420 70 0 0 {name=lb8 lab=N42}
C {sg13g2_pr/rppd.sym} 480 40 0 0 {name=RU9 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 10 0 0 {name=lt9 lab=N42}
C {devices/lab_pin.sym} 480 70 0 0 {name=lb9 lab=N41}
C {sg13g2_pr/rppd.sym} 540 40 0 0 {name=RU10 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 10 0 0 {name=lt10 lab=N41}
C {devices/lab_pin.sym} 540 70 0 0 {name=lb10 lab=N40}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RU11 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 110 0 0 {name=lt11 lab=N40}
C {devices/lab_pin.sym} 0 170 0 0 {name=lb11 lab=N39}
C {sg13g2_pr/rppd.sym} 60 140 0 0 {name=RU12 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 110 0 0 {name=lt12 lab=N39}
C {devices/lab_pin.sym} 60 170 0 0 {name=lb12 lab=N38}
C {sg13g2_pr/rppd.sym} 120 140 0 0 {name=RU13 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 110 0 0 {name=lt13 lab=N38}
C {devices/lab_pin.sym} 120 170 0 0 {name=lb13 lab=N37}
C {sg13g2_pr/rppd.sym} 180 140 0 0 {name=RU14 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 110 0 0 {name=lt14 lab=N37}
C {devices/lab_pin.sym} 180 170 0 0 {name=lb14 lab=N36}
C {sg13g2_pr/rppd.sym} 240 140 0 0 {name=RU15 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 110 0 0 {name=lt15 lab=N36}
C {devices/lab_pin.sym} 240 170 0 0 {name=lb15 lab=N35}
C {sg13g2_pr/rppd.sym} 300 140 0 0 {name=RU16 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 110 0 0 {name=lt16 lab=N35}
C {devices/lab_pin.sym} 300 170 0 0 {name=lb16 lab=N34}
C {sg13g2_pr/rppd.sym} 360 140 0 0 {name=RU17 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 110 0 0 {name=lt17 lab=N34}
C {devices/lab_pin.sym} 360 170 0 0 {name=lb17 lab=N33}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=RU18 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 110 0 0 {name=lt18 lab=N33}
C {devices/lab_pin.sym} 420 170 0 0 {name=lb18 lab=N32}
C {sg13g2_pr/rppd.sym} 480 140 0 0 {name=RU19 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 110 0 0 {name=lt19 lab=N32}
C {devices/lab_pin.sym} 480 170 0 0 {name=lb19 lab=N31}
C {sg13g2_pr/rppd.sym} 540 140 0 0 {name=RU20 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 110 0 0 {name=lt20 lab=N31}
C {devices/lab_pin.sym} 540 170 0 0 {name=lb20 lab=N30}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RU21 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=lt21 lab=N30}
C {devices/lab_pin.sym} 0 270 0 0 {name=lb21 lab=N29}
C {sg13g2_pr/rppd.sym} 60 240 0 0 {name=RU22 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 210 0 0 {name=lt22 lab=N29}
C {devices/lab_pin.sym} 60 270 0 0 {name=lb22 lab=N28}
C {sg13g2_pr/rppd.sym} 120 240 0 0 {name=RU23 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 210 0 0 {name=lt23 lab=N28}
C {devices/lab_pin.sym} 120 270 0 0 {name=lb23 lab=N27}
C {sg13g2_pr/rppd.sym} 180 240 0 0 {name=RU24 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 210 0 0 {name=lt24 lab=N27}
C {devices/lab_pin.sym} 180 270 0 0 {name=lb24 lab=N26}
C {sg13g2_pr/rppd.sym} 240 240 0 0 {name=RU25 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 210 0 0 {name=lt25 lab=N26}
C {devices/lab_pin.sym} 240 270 0 0 {name=lb25 lab=N25}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=RU26 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 210 0 0 {name=lt26 lab=N25}
C {devices/lab_pin.sym} 300 270 0 0 {name=lb26 lab=N24}
C {sg13g2_pr/rppd.sym} 360 240 0 0 {name=RU27 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 210 0 0 {name=lt27 lab=N24}
C {devices/lab_pin.sym} 360 270 0 0 {name=lb27 lab=N23}
C {sg13g2_pr/rppd.sym} 420 240 0 0 {name=RU28 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 210 0 0 {name=lt28 lab=N23}
C {devices/lab_pin.sym} 420 270 0 0 {name=lb28 lab=N22}
C {sg13g2_pr/rppd.sym} 480 240 0 0 {name=RU29 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 210 0 0 {name=lt29 lab=N22}
C {devices/lab_pin.sym} 480 270 0 0 {name=lb29 lab=N21}
C {sg13g2_pr/rppd.sym} 540 240 0 0 {name=RU30 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 210 0 0 {name=lt30 lab=N21}
C {devices/lab_pin.sym} 540 270 0 0 {name=lb30 lab=N20}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=RU31 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=lt31 lab=N20}
C {devices/lab_pin.sym} 0 370 0 0 {name=lb31 lab=N19}
C {sg13g2_pr/rppd.sym} 60 340 0 0 {name=RU32 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 310 0 0 {name=lt32 lab=N19}
C {devices/lab_pin.sym} 60 370 0 0 {name=lb32 lab=N18}
C {sg13g2_pr/rppd.sym} 120 340 0 0 {name=RU33 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 310 0 0 {name=lt33 lab=N18}
C {devices/lab_pin.sym} 120 370 0 0 {name=lb33 lab=N17}
C {sg13g2_pr/rppd.sym} 180 340 0 0 {name=RU34 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 310 0 0 {name=lt34 lab=N17}
C {devices/lab_pin.sym} 180 370 0 0 {name=lb34 lab=N16}
C {sg13g2_pr/rppd.sym} 240 340 0 0 {name=RU35 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 310 0 0 {name=lt35 lab=N16}
C {devices/lab_pin.sym} 240 370 0 0 {name=lb35 lab=N15}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=RU36 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 310 0 0 {name=lt36 lab=N15}
C {devices/lab_pin.sym} 300 370 0 0 {name=lb36 lab=N14}
C {sg13g2_pr/rppd.sym} 360 340 0 0 {name=RU37 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 310 0 0 {name=lt37 lab=N14}
C {devices/lab_pin.sym} 360 370 0 0 {name=lb37 lab=N13}
C {sg13g2_pr/rppd.sym} 420 340 0 0 {name=RU38 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 310 0 0 {name=lt38 lab=N13}
C {devices/lab_pin.sym} 420 370 0 0 {name=lb38 lab=N12}
C {sg13g2_pr/rppd.sym} 480 340 0 0 {name=RU39 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 310 0 0 {name=lt39 lab=N12}
C {devices/lab_pin.sym} 480 370 0 0 {name=lb39 lab=N11}
C {sg13g2_pr/rppd.sym} 540 340 0 0 {name=RU40 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 310 0 0 {name=lt40 lab=N11}
C {devices/lab_pin.sym} 540 370 0 0 {name=lb40 lab=N10}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RU41 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=lt41 lab=N10}
C {devices/lab_pin.sym} 0 470 0 0 {name=lb41 lab=N9}
C {sg13g2_pr/rppd.sym} 60 440 0 0 {name=RU42 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 410 0 0 {name=lt42 lab=N9}
C {devices/lab_pin.sym} 60 470 0 0 {name=lb42 lab=N8}
C {sg13g2_pr/rppd.sym} 120 440 0 0 {name=RU43 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 410 0 0 {name=lt43 lab=N8}
C {devices/lab_pin.sym} 120 470 0 0 {name=lb43 lab=N7}
C {sg13g2_pr/rppd.sym} 180 440 0 0 {name=RU44 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 180 410 0 0 {name=lt44 lab=N7}
C {devices/lab_pin.sym} 180 470 0 0 {name=lb44 lab=N6}
C {sg13g2_pr/rppd.sym} 240 440 0 0 {name=RU45 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 410 0 0 {name=lt45 lab=N6}
C {devices/lab_pin.sym} 240 470 0 0 {name=lb45 lab=N5}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=RU46 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 410 0 0 {name=lt46 lab=N5}
C {devices/lab_pin.sym} 300 470 0 0 {name=lb46 lab=N4}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=RU47 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 410 0 0 {name=lt47 lab=N4}
C {devices/lab_pin.sym} 360 470 0 0 {name=lb47 lab=N3}
C {sg13g2_pr/rppd.sym} 420 440 0 0 {name=RU48 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 410 0 0 {name=lt48 lab=N3}
C {devices/lab_pin.sym} 420 470 0 0 {name=lb48 lab=N2}
C {sg13g2_pr/rppd.sym} 480 440 0 0 {name=RU49 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 410 0 0 {name=lt49 lab=N2}
C {devices/lab_pin.sym} 480 470 0 0 {name=lb49 lab=N1}
C {sg13g2_pr/rppd.sym} 540 440 0 0 {name=RU50 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 410 0 0 {name=lt50 lab=N1}
C {devices/lab_pin.sym} 540 470 0 0 {name=lb50 lab=VSS}
