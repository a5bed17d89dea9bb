* V-to-I converter: op-amp forcing VREF on the follower source

.subckt vtoi VDD VSS VREF VBP
xamp VDD VSS VREF FB GATE VBP opamp
xstage VDD VSS GATE FB VBP vi_stage
.ends
