* ---------------------------------------------------------------------------
* krill_macro.spice  Top level of the 16x16 SRAM macro
* ---------------------------------------------------------------------------

.subckt krill_macro CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VSS

* input latches and read timing
XCTRL CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ al0 al1 al2 al3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ wen_l wbusy rle pchn len VDD VSS krill_ctrl

* write timing
XWSGEN CLK wen_l wle wsg wble wbusy VDD VSS krill_wsgen

* row decoder
XDEC al0 al1 al2 al3 wle rle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ VDD VSS krill_rowdec

* array and WS gates
XCORE wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wsg
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ VDD VDDA VSS krill_core

* write-bitline drivers
XWB0  wble ml0  dl0  wbl0  VDD VSS krill_wbldrv
XWB1  wble ml1  dl1  wbl1  VDD VSS krill_wbldrv
XWB2  wble ml2  dl2  wbl2  VDD VSS krill_wbldrv
XWB3  wble ml3  dl3  wbl3  VDD VSS krill_wbldrv
XWB4  wble ml4  dl4  wbl4  VDD VSS krill_wbldrv
XWB5  wble ml5  dl5  wbl5  VDD VSS krill_wbldrv
XWB6  wble ml6  dl6  wbl6  VDD VSS krill_wbldrv
XWB7  wble ml7  dl7  wbl7  VDD VSS krill_wbldrv
XWB8  wble ml8  dl8  wbl8  VDD VSS krill_wbldrv
XWB9  wble ml9  dl9  wbl9  VDD VSS krill_wbldrv
XWB10 wble ml10 dl10 wbl10 VDD VSS krill_wbldrv
XWB11 wble ml11 dl11 wbl11 VDD VSS krill_wbldrv
XWB12 wble ml12 dl12 wbl12 VDD VSS krill_wbldrv
XWB13 wble ml13 dl13 wbl13 VDD VSS krill_wbldrv
XWB14 wble ml14 dl14 wbl14 VDD VSS krill_wbldrv
XWB15 wble ml15 dl15 wbl15 VDD VSS krill_wbldrv

* read sense columns
XSA0  rbl0  pchn len Q0  VDD VSS krill_sense
XSA1  rbl1  pchn len Q1  VDD VSS krill_sense
XSA2  rbl2  pchn len Q2  VDD VSS krill_sense
XSA3  rbl3  pchn len Q3  VDD VSS krill_sense
XSA4  rbl4  pchn len Q4  VDD VSS krill_sense
XSA5  rbl5  pchn len Q5  VDD VSS krill_sense
XSA6  rbl6  pchn len Q6  VDD VSS krill_sense
XSA7  rbl7  pchn len Q7  VDD VSS krill_sense
XSA8  rbl8  pchn len Q8  VDD VSS krill_sense
XSA9  rbl9  pchn len Q9  VDD VSS krill_sense
XSA10 rbl10 pchn len Q10 VDD VSS krill_sense
XSA11 rbl11 pchn len Q11 VDD VSS krill_sense
XSA12 rbl12 pchn len Q12 VDD VSS krill_sense
XSA13 rbl13 pchn len Q13 VDD VSS krill_sense
XSA14 rbl14 pchn len Q14 VDD VSS krill_sense
XSA15 rbl15 pchn len Q15 VDD VSS krill_sense

* ===========================================================================
* Wire estimates
* ===========================================================================
* The enables run across the 16 columns (75 um) or along the 16 rows (45 um),
* at about 0.2 fF/um with their vias and crossings. They stand until the
* periphery is drawn and extracted.
CWLE   wle   VSS 30f
CWBLE  wble  VSS 30f
CWSG   wsg   VSS 30f
CRLE   rle   VSS 30f
CLEN   len   VSS 30f
CPCHN  pchn  VSS 30f
CWENL  wen_l VSS 5f
CWBSY  wbusy VSS 5f

* address to the decoder
CAL0  al0 VSS 5f
CAL1  al1 VSS 5f
CAL2  al2 VSS 5f
CAL3  al3 VSS 5f

* latched data and mask to their columns, 40 um on average
CDL0  dl0  VSS 8f
CDL1  dl1  VSS 8f
CDL2  dl2  VSS 8f
CDL3  dl3  VSS 8f
CDL4  dl4  VSS 8f
CDL5  dl5  VSS 8f
CDL6  dl6  VSS 8f
CDL7  dl7  VSS 8f
CDL8  dl8  VSS 8f
CDL9  dl9  VSS 8f
CDL10 dl10 VSS 8f
CDL11 dl11 VSS 8f
CDL12 dl12 VSS 8f
CDL13 dl13 VSS 8f
CDL14 dl14 VSS 8f
CDL15 dl15 VSS 8f
CML0  ml0  VSS 8f
CML1  ml1  VSS 8f
CML2  ml2  VSS 8f
CML3  ml3  VSS 8f
CML4  ml4  VSS 8f
CML5  ml5  VSS 8f
CML6  ml6  VSS 8f
CML7  ml7  VSS 8f
CML8  ml8  VSS 8f
CML9  ml9  VSS 8f
CML10 ml10 VSS 8f
CML11 ml11 VSS 8f
CML12 ml12 VSS 8f
CML13 ml13 VSS 8f
CML14 ml14 VSS 8f
CML15 ml15 VSS 8f

* outputs to the pins
CQ0  Q0  VSS 10f
CQ1  Q1  VSS 10f
CQ2  Q2  VSS 10f
CQ3  Q3  VSS 10f
CQ4  Q4  VSS 10f
CQ5  Q5  VSS 10f
CQ6  Q6  VSS 10f
CQ7  Q7  VSS 10f
CQ8  Q8  VSS 10f
CQ9  Q9  VSS 10f
CQ10 Q10 VSS 10f
CQ11 Q11 VSS 10f
CQ12 Q12 VSS 10f
CQ13 Q13 VSS 10f
CQ14 Q14 VSS 10f
CQ15 Q15 VSS 10f

.ends krill_macro
