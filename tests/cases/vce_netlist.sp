Two levels of npn13G2 for the VCE scan

.subckt stage in out vcc gnd
* cascode pair, the upper one on a continuation line
xlower mid in emit gnd npn13G2 Nx=4
XUPPER out cas mid gnd
+ NPN13G2 Nx = 4
rdeg emit gnd 10
.ends stage

.subckt amp a b vcc gnd params: gain=1
xfirst a n1 vcc gnd stage
xsecond n1 b vcc gnd stage
qbare vcc n1 gnd gnd npn13g2_nx_vbic ; a bare model card instance
xref vcc vcc gnd gnd npn13G2 Nx=1
.ends amp

xdut in out vcc 0 amp gain=2
xspare in out vcc 0 stage
