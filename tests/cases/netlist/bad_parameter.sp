* a parameter that can't be evaluated
.param tbit=800p
.param prbs_start={tbit*}
.end
