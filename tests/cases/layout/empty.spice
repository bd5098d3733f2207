.subckt corr_mult_core vdd vss
.ends corr_mult_core
