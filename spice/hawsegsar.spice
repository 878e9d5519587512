* hawsegsar analog core: sampler, residue amplifier, fine array and comparator

.subckt hawsegsar vinp vinn vrefp vrefn vcmt ibias clk track hold_top follow reset_top centre
+ coarse3 coarse2 coarse1 coarse0 seg2 seg1 seg0 bit3 bit2 bit1 bit0
+ offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ slope6 slope5 slope4 slope3 slope2 slope1 slope0 decision decision_b vdd vss

xsampler vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre
+ coarse_topp coarse_topn vdd vss sampler

xfine amp_outp amp_outn vrefp vrefn vcmt follow reset_top seg2 seg1 seg0 bit3 bit2 bit1 bit0
+ offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ slope6 slope5 slope4 slope3 slope2 slope1 slope0 fine_topp fine_topn vdd vss fine_dac

xcore coarse_topp coarse_topn amp_outp amp_outn ibias fine_topp fine_topn clk decision decision_b vdd vss core

* wiring between the blocks, estimated
xwire_topp coarse_topp vss cparasitic c=10f
xwire_topn coarse_topn vss cparasitic c=10f
xwire_ampp amp_outp vss cparasitic c=15f
xwire_ampn amp_outn vss cparasitic c=15f
xwire_finep fine_topp vss cparasitic c=10f
xwire_finen fine_topn vss cparasitic c=10f
xwire_clk clk vss cparasitic c=20f
xwire_decision decision vss cparasitic c=20f
.ends hawsegsar
