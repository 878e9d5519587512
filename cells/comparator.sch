v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=decision}
C {opin.sym} -400 160 0 0 {name=p5 lab=decision_b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock buffer, first stage} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=clki}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {drives tail and four precharge gates} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MCB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 870 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 680 900 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 720 930 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 900 0 0 {name=l20 lab=vss}
T {tail 1/0.5 um: it limits the evaluation current, so the pair integrates longer and the latch offset is divided by more gain} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 670 0 0 {name=l21 lab=p}
C {lab_pin.sym} 580 700 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 620 730 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 620 700 0 0 {name=l24 lab=vss}
T {input pair 16/0.5 um: with the latch, offset sigma 2.0 to 2.6 mV at 0.6 to 0.8 V common mode} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 920 670 0 0 {name=l25 lab=q}
C {lab_pin.sym} 880 700 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 920 730 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 920 700 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 470 0 0 {name=l29 lab=out1}
C {lab_pin.sym} 580 500 0 0 {name=l30 lab=out2}
C {lab_pin.sym} 620 530 0 0 {name=l31 lab=p}
C {lab_pin.sym} 620 500 0 0 {name=l32 lab=vss}
T {NMOS latch 8/0.5 um, long for matching} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 920 470 0 0 {name=l33 lab=out2}
C {lab_pin.sym} 880 500 0 0 {name=l34 lab=out1}
C {lab_pin.sym} 920 530 0 0 {name=l35 lab=q}
C {lab_pin.sym} 920 500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M5 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=out2}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=out1}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
T {PMOS latch 4/0.4 um} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=out1}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=out2}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=out1}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {precharge} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 1420 330 0 0 {name=l51 lab=out2}
C {lab_pin.sym} 1420 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=p}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vdd}
T {precharge of the pair drains} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 1420 630 0 0 {name=l59 lab=q}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -30 0 0 {name=l501 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l502 lab=out1}
C {lab_pin.sym} 1820 30 0 0 {name=l503 lab=set}
C {lab_pin.sym} 1820 0 0 0 {name=l504 lab=vdd}
T {equal inverter loads on both latch outputs, so no memory of the last decision} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 170 0 0 {name=l505 lab=set}
C {lab_pin.sym} 1780 200 0 0 {name=l506 lab=out1}
C {lab_pin.sym} 1820 230 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -30 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l510 lab=out2}
C {lab_pin.sym} 2020 30 0 0 {name=l511 lab=reset}
C {lab_pin.sym} 2020 0 0 0 {name=l512 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 170 0 0 {name=l513 lab=reset}
C {lab_pin.sym} 1980 200 0 0 {name=l514 lab=out2}
C {lab_pin.sym} 2020 230 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -30 0 0 {name=l517 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l518 lab=reset}
C {lab_pin.sym} 2420 30 0 0 {name=l519 lab=nor1}
C {lab_pin.sym} 2420 0 0 0 {name=l520 lab=vdd}
T {SR latch of two NOR gates} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 170 0 0 {name=l521 lab=nor1}
C {lab_pin.sym} 2380 200 0 0 {name=l522 lab=latchqb}
C {lab_pin.sym} 2420 230 0 0 {name=l523 lab=latchq}
C {lab_pin.sym} 2420 200 0 0 {name=l524 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 -30 0 0 {name=l525 lab=latchq}
C {lab_pin.sym} 2580 0 0 0 {name=l526 lab=reset}
C {lab_pin.sym} 2620 30 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 170 0 0 {name=l529 lab=latchq}
C {lab_pin.sym} 2580 200 0 0 {name=l530 lab=latchqb}
C {lab_pin.sym} 2620 230 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 370 0 0 {name=l533 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l534 lab=set}
C {lab_pin.sym} 2420 430 0 0 {name=l535 lab=nor2}
C {lab_pin.sym} 2420 400 0 0 {name=l536 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 570 0 0 {name=l537 lab=nor2}
C {lab_pin.sym} 2380 600 0 0 {name=l538 lab=latchq}
C {lab_pin.sym} 2420 630 0 0 {name=l539 lab=latchqb}
C {lab_pin.sym} 2420 600 0 0 {name=l540 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 370 0 0 {name=l541 lab=latchqb}
C {lab_pin.sym} 2580 400 0 0 {name=l542 lab=set}
C {lab_pin.sym} 2620 430 0 0 {name=l543 lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 570 0 0 {name=l545 lab=latchqb}
C {lab_pin.sym} 2580 600 0 0 {name=l546 lab=latchq}
C {lab_pin.sym} 2620 630 0 0 {name=l547 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020 -30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l94 lab=latchqb}
C {lab_pin.sym} 3020 30 0 0 {name=l95 lab=decision}
C {lab_pin.sym} 3020 0 0 0 {name=l96 lab=vdd}
T {output drivers for the logic input and its wire} 3060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 170 0 0 {name=l97 lab=decision}
C {lab_pin.sym} 2980 200 0 0 {name=l98 lab=latchqb}
C {lab_pin.sym} 3020 230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3320 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l102 lab=latchq}
C {lab_pin.sym} 3320 30 0 0 {name=l103 lab=decision_b}
C {lab_pin.sym} 3320 0 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3320 170 0 0 {name=l105 lab=decision_b}
C {lab_pin.sym} 3280 200 0 0 {name=l106 lab=latchq}
C {lab_pin.sym} 3320 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=l108 lab=vss}
