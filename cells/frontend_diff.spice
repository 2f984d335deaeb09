* frontend_diff placeholder: the block's pins only, until its stages are drawn.
* Every spec row of frontend_diff is pending in signoff/pending.
.subckt frontend_diff RFP RFN LOP LON IFP IFN VDD VSS
.ends
