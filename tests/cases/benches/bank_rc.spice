* Stand-in bank units for the bank bench: {cmim} from t to x, an ideal switch of {ron} ohm from x to
* vss that a gate above 0.9 V closes, and {cx} from x to vss; bank_unit_wide is two of them in parallel.
.subckt bank_unit t g vb vss
Cmim t x {cmim}
Bswitch x vss i = v(x, vss) / {ron} * (v(g, vss) > 0.9 ? 1 : 0)
Cx x vss {cx}
.ends
.subckt bank_unit_wide t g vb vss
Xone t g vb vss bank_unit
Xtwo t g vb vss bank_unit
.ends
