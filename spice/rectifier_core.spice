.subckt rectifier_core rf_p rf_n vrail sense shunt vss
xrectifier rf_p rf_n vrail vss rectifier
* sense stays a port of its own so that a testbench can open the limiter loop; heron_wake ties it to vrail.
xlimiter sense vrail shunt vss limiter
.ends rectifier_core
