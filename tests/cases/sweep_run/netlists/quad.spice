* quad, extracted by Magic
.subckt quad VDD VSS
.ends
