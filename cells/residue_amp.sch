v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -420 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -420 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -420 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -420 -260 0 0 {name=p5 lab=ibias}
C {iopin.sym} -420 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -420 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R1 w=2u l=22.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -390 0 0 {name=l2 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 300 -420 0 0 {name=R2 w=2u l=22.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -450 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -390 0 0 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -220 0 0 {name=M1 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.42p ad=5.32p ps=44.12u pd=29.52u}
C {lab_pin.sym} 0 -250 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 -220 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -190 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 -220 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -220 0 0 {name=M2 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.42p ad=5.32p ps=44.12u pd=29.52u}
C {lab_pin.sym} 300 -250 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 -220 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -190 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -100 -30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 0 0 0 {name=M4 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {lab_pin.sym} 150 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 150 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {w/l 2/22.9: 3 kohm, wide for load matching} 60 -480 0 0 0.2 0.2 {}
T {W/L 28/0.5, 4 fingers: gm 1.3 mS at 120 uA,} -20 -160 0 0 0.2 0.2 {}
T {V_GS 0.46 V at ss_cold} -20 -140 0 0 0.2 0.2 {}
T {W/L 8/1: one tail finger, for an exact 1:10 ratio} -220 60 0 0 0.2 0.2 {}
T {W/L 80/1, 10 fingers: saturated at V_DS 0.24 V (ss_cold)} 130 100 0 0 0.2 0.2 {}
