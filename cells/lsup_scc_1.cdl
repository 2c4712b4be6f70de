* ----------------------------------------------------------------------------
* lsup_scc_1.cdl   SCC low-to-high level shifter, Y = !A
* ----------------------------------------------------------------------------
* Reading scc_r04 of benches/scc_readings.cdl: headers MP3 / MP4 diode-connected,
* MP1 / MP2 beside the headers and gated by their own branch node, MP5 / MP6
* cross-coupled from below the diodes. Sizes of the study point narrow/p067
* (make scc-study, datasheet section 14).

.SUBCKT lsup_scc_1 A VDDL VGND VPWR Y

* MP1 / MP2: variable current sources beside the headers, gates on L / R
XMP1 HL L    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.495 L=0.675
XMP2 HR R    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.495 L=0.675

* MP3 / MP4: diode-connected headers
XMP3 HL HL   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=2.435 L=0.185
XMP4 HR HR   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=2.435 L=0.185

* MP5 / MP6: main pull-ups, cross-coupled from L and R
XMP5 LT R    HL   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.67  L=0.575
XMP6 RT L    HR   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.67  L=0.575

* MP7 / MP8: diodes in the feedback loop, gates on their drains L / R
XMP7 L  L    LT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.81  L=0.24
XMP8 R  R    RT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.81  L=0.24

* MN1: lvt pull-down of L; MN2: lvt pass transistor from A to R, gate on VDDL
XMN1 L  A    VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.92  L=0.365
XMN2 R  VDDL A    VGND sky130_fd_pr__nfet_01v8_lvt W=3.555 L=0.55

* output inverter with split gates: MPO on RT above MP8, MNO on R below it
XMPO Y  RT   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.24  L=0.265
XMNO Y  R    VGND VGND sky130_fd_pr__nfet_01v8     W=1.83  L=0.15

.ENDS lsup_scc_1
