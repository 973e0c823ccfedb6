* Area test top level of two levels: the area top level, one more leaf and a placed block
.subckt outer_top IN OUT VDD VSS
xinner IN OUT VDD VSS area_top
xextra OUT VSS cap_leaf
xlogic VDD VSS logic_block
.ends outer_top
