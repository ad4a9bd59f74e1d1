.subckt tektrimref vdd vss iout rst_n b4 b3 b2 b1 b0
xbias vdd vss vbp vbn tektrim_bias
xdecoder vdd vss rst_n b0 b1 b2 b3 b4 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx tektrim_decoder
xarray vdd vss vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx tektrim_array
.ends tektrimref
