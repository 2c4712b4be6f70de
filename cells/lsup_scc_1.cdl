* ----------------------------------------------------------------------------
* lsup_scc_1.cdl   SCC low-to-high level shifter, Y = !A
* ----------------------------------------------------------------------------
* Reading scc_r41 of benches/scc_readings.cdl at the end point of its pattern
* search (make scc-study, datasheet section 15).

.SUBCKT lsup_scc_1 A VDDL VGND VPWR Y

* MP3 / MP4: headers, gates on VGND
XMP3 HL VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.61  L=1.17
XMP4 HR VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.61  L=1.17

* MP5 / MP6: main pull-ups, cross-coupled from RT and LT above the diodes
XMP5 LT RT   HL   VPWR sky130_fd_pr__pfet_01v8_hvt W=1.555 L=1.19
XMP6 RT LT   HR   VPWR sky130_fd_pr__pfet_01v8_hvt W=1.555 L=1.19

* MP1 / MP2: variable current sources beside MP5 / MP6, gates on R and L
XMP1 LT R    HL   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.85  L=0.22
XMP2 RT L    HR   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.85  L=0.22

* MP7 / MP8: diodes in the feedback loop, gates on their drains L and R
XMP7 L  L    LT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.47  L=0.19
XMP8 R  R    RT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.47  L=0.19

* MN1: pull-down of L; MN2: pass transistor from A to R, gate on VDDL
XMN1 L  A    VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.56  L=0.375
XMN2 R  VDDL A    VGND sky130_fd_pr__nfet_01v8_lvt W=4.72  L=0.73

* output inverter with split gates: MPO on RT above MP8, MNO on R below it
XMPO Y  RT   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.93  L=0.15
XMNO Y  R    VGND VGND sky130_fd_pr__nfet_01v8     W=0.565 L=0.15

.ENDS lsup_scc_1
