offset_scale: the offset bench's own scale, matched parts, X - Y = 0.01 (X + Y)
* The same circuit and analysis as the offset bench, with no mismatch and a known imbalance:
* X = 227.25 mV, Y = 222.75 mV, so X - Y = 0.01 (X + Y) and the bench must print 0.01.
* It guards the offset bench's divisor (half the step between the feedback states, not the step).
.param xin=0.22725 yin=0.22275
.include inc/offset_body.spice
.include inc/offset_control.spice
.end
