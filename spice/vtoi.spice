* V-to-I converter: op-amp forcing VREF on the follower source

.subckt vtoi VDD VSS VREF VBP EN_B EN
xamp VDD VSS VREF FB GATE VBP EN_B opamp
xstage VDD VSS GATE FB VBP EN_B EN vi_stage
.ends
