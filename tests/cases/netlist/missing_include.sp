* an include that is not there
.include cells_missing.spice
.end
