offset: input network and first integrator before trim, ratio error at X = Y, gain one
* X = Y = 225 mV. Mismatch comes from the row's samples (signoff draws each seed); the error is
* taken from DC operating points in both chop states and both feedback states, averaged.
* The range and feedback switches' on-resistance is printed at its node voltage (design review R5).
.param xin=0.225 yin=0.225
.include inc/offset_body.spice
.include inc/offset_control.spice
.end
