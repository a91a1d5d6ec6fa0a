* Theta-Comb 63-cell array
.subckt tc_array vdd vss vddd vssd out trig kill b0 b1 b2 b3 b4 b5 vbn vcn vsw

* group 0, 1 cell
xunit0 vdd vss vddd vssd out trig kill b0 vbn vcn vsw tc_unit

* group 1, 2 cells
xunit1 vdd vss vddd vssd out trig kill b1 vbn vcn vsw tc_unit
xunit2 vdd vss vddd vssd out trig kill b1 vbn vcn vsw tc_unit

* group 2, 4 cells
xunit3 vdd vss vddd vssd out trig kill b2 vbn vcn vsw tc_unit
xunit4 vdd vss vddd vssd out trig kill b2 vbn vcn vsw tc_unit
xunit5 vdd vss vddd vssd out trig kill b2 vbn vcn vsw tc_unit
xunit6 vdd vss vddd vssd out trig kill b2 vbn vcn vsw tc_unit

* group 3, 8 cells
xunit7 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit8 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit9 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit10 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit11 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit12 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit13 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit
xunit14 vdd vss vddd vssd out trig kill b3 vbn vcn vsw tc_unit

* group 4, 16 cells
xunit15 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit16 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit17 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit18 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit19 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit20 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit21 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit22 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit23 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit24 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit25 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit26 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit27 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit28 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit29 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit
xunit30 vdd vss vddd vssd out trig kill b4 vbn vcn vsw tc_unit

* group 5, 32 cells
xunit31 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit32 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit33 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit34 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit35 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit36 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit37 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit38 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit39 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit40 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit41 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit42 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit43 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit44 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit45 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit46 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit47 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit48 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit49 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit50 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit51 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit52 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit53 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit54 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit55 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit56 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit57 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit58 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit59 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit60 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit61 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit
xunit62 vdd vss vddd vssd out trig kill b5 vbn vcn vsw tc_unit

.ends tc_array
