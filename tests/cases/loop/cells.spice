.subckt amp_cell vdd vss in
+ out
xload out out vdd vdd sg13_lv_pmos w=2u l=4u
xamp out in vss vss sg13_lv_nmos w=6u l=10u
xcap vss out vss vss sg13_lv_nmos w=10u l=10u
.ends amp_cell
.subckt other_cell vdd vss in
xamp vdd in vss vss sg13_lv_nmos w=1u l=1u
.ends other_cell
