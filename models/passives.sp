* Lumped coil, line and balun models

* Coil
* Q of 15 at 60 GHz, DC resistance of a drawn TopMetal2 spiral and a
* skin-effect branch. TopMetal2 is about 11 mOhm/sq, and a 6 um wide turn
* holds about 0.8 pH/um, so a drawn coil has about 2.3 Ohm/nH at DC.
* The branch rs || ls has its corner at fskin (20 GHz). Below it the coil
* is nearly its DC resistance, so the loss that sets Q at 60 GHz does not
* also damp the stability check at 1 GHz. Main inductance is reduced by
* the branch's own reactance at 60 GHz, so the coil is l at 60 GHz.
* Substrate capacitance is 30 fF/nH, half at each end.
.subckt coil a b gnd params: l=100p q=15
.param w0 = {2*3.14159265*60e9}
.param rdc = {2.3e9*l}
.param rs = {(w0*l/q - rdc)/0.9}
.param ls = {rs/(2*3.14159265*20e9)}
.param lmain = {l - (l/q - rdc/w0)/3}
lmain a n1 {lmain}
rdc n1 n2 {rdc}
rs n2 b {rs}
ls n2 b {ls}
ca a gnd {15e-6*l}
cb b gnd {15e-6*l}
.ends coil

* Line
* Drawn connection between the core and a coil. Extraction gives its
* capacitance, so this holds only the inductance and resistance.
* len and w in um, rsh in Ohm/sq (TopMetal1 by default).
.subckt line a b params: len=10 w=2 rsh=0.018 lscale=1
.param lline = {0.7e-12*len*lscale}
.param rline = {max(rsh*len/w, 1e-3)}
l1 a n1 {lline}
r1 n1 b {rline}
.ends line

* Balun
* Primary p1-p2, secondary s1-s2 with centre tap ct. Each winding has a Q
* of 10 at 60 GHz with the coil's skin branch. k is the coupling of the
* primary to the whole secondary, and ks couples the two secondary halves.
* lp is the primary and lsec the whole secondary inductance.
.subckt balun p1 p2 s1 ct s2 gnd params: lp=150p lsec=150p k=0.7 ks=0.5 q=10
.param w0 = {2*3.14159265*60e9}
.param lh = {lsec/(2*(1+ks))}
.param kh = {k*sqrt((1+ks)/2)}

* primary winding
.param rdcp = {2.3e9*lp}
.param rsp = {(w0*lp/q - rdcp)/0.9}
.param lsp = {rsp/(2*3.14159265*20e9)}
.param lmp = {lp - (lp/q - rdcp/w0)/3}
lpri p1 np1 {lmp}
rdcp np1 np2 {rdcp}
rsp np2 p2 {rsp}
lsp np2 p2 {lsp}

* secondary halves, wound in one sense from s1 through ct to s2
.param rdch = {2.3e9*lh}
.param rsh = {(w0*lh/q - rdch)/0.9}
.param lsh = {rsh/(2*3.14159265*20e9)}
.param lmh = {lh - (lh/q - rdch/w0)/3}
ls1 s1 ns1 {lmh}
rdc1 ns1 ns2 {rdch}
rs1 ns2 ct {rsh}
lk1 ns2 ct {lsh}
ls2 ct ns3 {lmh}
rdc2 ns3 ns4 {rdch}
rs2 ns4 s2 {rsh}
lk2 ns4 s2 {lsh}

* coupling
kp1 lpri ls1 {kh}
kp2 lpri ls2 {kh}
k12 ls1 ls2 {ks}

* winding capacitance to substrate, 30 fF/nH
cp1 p1 gnd {15e-6*lp}
cp2 p2 gnd {15e-6*lp}
cs1 s1 gnd {15e-6*lsec}
cs2 s2 gnd {15e-6*lsec}
.ends balun
