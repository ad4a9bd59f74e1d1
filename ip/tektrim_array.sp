.subckt tektrim_array vdd vss vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx
xmirror vdd vss vbp vbn x iout vcp tektrim_mirror
xsource vdd vss vbp x sp0 sp1 sp2 sp3 tektrim_source_array
xsink vdd vss vbp vcp x sn0 sn1 sn2 sn3 snx tektrim_sink_array
.ends tektrim_array
