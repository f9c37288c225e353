* Inverter of the 1.8 V study at Wp/Wn 1.0: the plain deck beside the sizing loop's extracted point.
* Written apart from sizing/loop.py, in the form of the inverter study ("Chapter 5: Measuring
* characteristics", section 5.4): one inverter, the devices as the kit's xschem symbols write them with
* W and nf put in their junction expressions, no wiring. Run from a folder whose .spiceinit holds the
* kit's spinit lines and set num_threads=1, with PDK_ROOT set.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

VDD vdd 0 1.8
VIN in 0 dc 0 PULSE(0 1.8 1n 50p 50p 5n 10n)
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 ad='int((1+1)/2) * 1/1 * 0.29' as='int((1+2)/2) * 1/1 * 0.29' pd='2*int((1+1)/2) * (1/1 + 0.29)'
+ ps='2*int((1+2)/2) * (1/1 + 0.29)' nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0
+ mult=1 m=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ nf=1 ad='int((1+1)/2) * 1/1 * 0.29' as='int((1+2)/2) * 1/1 * 0.29' pd='2*int((1+1)/2) * (1/1 + 0.29)'
+ ps='2*int((1+2)/2) * (1/1 + 0.29)' nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0
+ mult=1 m=1
CL out 0 10f

.control
  dc VIN 0 1.8 0.0018
  meas dc vsp when v(out)=v(in)
  reset
  tran 1p 20n 0 1p
  meas tran tr TRIG v(out) VAL=0.18 RISE=1 TARG v(out) VAL=1.62 RISE=1
  meas tran tf TRIG v(out) VAL=1.62 FALL=1 TARG v(out) VAL=0.18 FALL=1
  quit
.endc

.end
