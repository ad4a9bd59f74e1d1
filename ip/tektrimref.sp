.subckt tektrimref vdd vss iout iout_tc rst_n pd b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 c3 c2 c1 c0
xbias vdd vss vbp vbn pd tektrim_bias
xctat vdd vss vbc pd tektrim_ctat
xdecoder vdd vss rst_n b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 c0 c1 c2 c3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx
+ tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3 tektrim_decoder
xarray vdd vss vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx tektrim_array
xtc vdd vss vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3 tektrim_tc
.ends tektrimref
