.subckt tektrim_bias vdd vss vbp vbn
xstartup vdd vss vbp vcn tektrim_startup
xcore vdd vss vbp vbn vcn tektrim_core
.ends tektrim_bias
