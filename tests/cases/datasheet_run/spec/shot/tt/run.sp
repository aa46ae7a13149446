Escli first shot, cut down by hand to the lines that the datasheet tests read
.param vdd=1.8
.include cells.spice
.param vdd=1.8
.end
