* ktc: integrated noise of an R-C low-pass, the noise bench's hand check
* ----------------------------------------------------------------------------
* Its noise over all frequencies is sqrt(kT/C) whatever R is.  The pole at
* 100 kHz keeps 99.3 % of that power inside 1 kHz to 100 MHz.  The test writes
* the noise bench's own analysis and scale into the NOISE and SCALE lines.

.temp 27

vin in 0 dc 0 ac 1
r1  in out 159.155k
c1  out 0 10p

.control
NOISE
setplot noise2
SCALE
print ktc_uvrms
.endc
.end
