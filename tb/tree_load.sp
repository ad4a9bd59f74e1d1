.subckt tektrim_tree_load out vdd

* LINE
* 2 mm of Metal2, 1 um wide, as four 500 um sections: 88 mOhm/sq gives 44 Ohm a section, and
* 18.18 aF/um2 of area with 34.798 aF/um along both edges gives 43.9 fF
rline1 out line1 44
cline1 line1 0 43.9f
rline2 line1 line2 44
cline2 line2 0 43.9f
rline3 line2 line3 44
cline3 line3 0 43.9f
rline4 line3 diode 44
cline4 diode 0 43.9f

* MIRROR DIODE
* 20/2 drops 0.56 V at 10 uA at slow and -40 C; a 2/2 diode drops 0.85 V there, which leaves the
* output 0.23 V at 1.08 V, below the tree's compliance (scratch device runs, schematic)
xdiode diode diode vdd vdd sg13_lv_pmos w=20u ng=2 l=2u
.ends tektrim_tree_load
