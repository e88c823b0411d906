.subckt bias pd_core vbias vdd vss

* PD BUFFERS
* Each gate has both inputs tied, so its off devices are a stack of two: in power-down
* the pair leaks 1.8 nA at fast, where two inverters leak 6.1 nA.
Xpdb pdb pd_core pd_core vdd vss sg13g2_nor2_1
Xpdi pdi pdb pdb vdd vss sg13g2_nand2_1

* REFERENCE BRANCH
* about 1 uA at tt: 0.70 MOhm across vdd minus one Vsg
XMd vbias vbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1            ; long channel for mirror accuracy
* sixteen units of 14.8 um, 0.7% under the 240 um of one straight body with its two heads
XR1 vbias r1 vss rhigh w=0.5u l=14.8u b=0
XR2 r1 r2 vss rhigh w=0.5u l=14.8u b=0
XR3 r2 r3 vss rhigh w=0.5u l=14.8u b=0
XR4 r3 r4 vss rhigh w=0.5u l=14.8u b=0
XR5 r4 r5 vss rhigh w=0.5u l=14.8u b=0
XR6 r5 r6 vss rhigh w=0.5u l=14.8u b=0
XR7 r6 r7 vss rhigh w=0.5u l=14.8u b=0
XR8 r7 r8 vss rhigh w=0.5u l=14.8u b=0
XR9 r8 r9 vss rhigh w=0.5u l=14.8u b=0
XR10 r9 r10 vss rhigh w=0.5u l=14.8u b=0
XR11 r10 r11 vss rhigh w=0.5u l=14.8u b=0
XR12 r11 r12 vss rhigh w=0.5u l=14.8u b=0
XR13 r12 r13 vss rhigh w=0.5u l=14.8u b=0
XR14 r13 r14 vss rhigh w=0.5u l=14.8u b=0
XR15 r14 r15 vss rhigh w=0.5u l=14.8u b=0
XR16 r15 nr vss rhigh w=0.5u l=14.8u b=0
XMsw nr pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; opens the string in power-down

* POWER-DOWN CLAMP
* vbias goes to vdd in power-down so that every mirror is off
XMpu vbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* DECOUPLING
* Top plates on vbias and a, bottom plates on vdd, so that supply steps leave Vsg alone.
XCd vbias vdd cap_cmim w=16.3u l=16.3u                         ; 0.4 pF

* WAKE RESERVOIR
* Cr sits at vdd across in power-down with a held at vss. When pd falls it shares that
* charge with vbias, which then starts near its settled value instead of at vdd and
* settles through the diode. Cr equal to Cd lands vbias a little above its settled
* value at slow and a little below at tt and fast; 15.3 to 17.3 um all wake within 0.25 us.
XCr a vdd cap_cmim w=16.3u l=16.3u                             ; 0.4 pF, the same unit as Cd
XMs a pdb vbias vss sg13_lv_nmos w=1u l=0.13u ng=1              ; joins Cr to vbias while awake
XMh a pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1               ; holds a at vss in power-down
.ends bias
