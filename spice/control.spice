* mesogc control

* static gates
.subckt ctl_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctl_inv

.subckt ctl_buf A Y VDD VSS
XP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* drives a line across 16 columns
XP2 Y N VDD VDD sg13_lv_pmos w=6u l=0.13u
XN2 Y N VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends ctl_buf

* tail enable drivers, sized to 16 leg switches and the line
* The NMOS turns the tails off after SE and is the stronger side.
.subckt ctl_invtail A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends ctl_invtail

.subckt ctl_invtailf A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends ctl_invtailf

* timing bitline detector, trips near 0.75 V so the pulse ends early
.subckt ctl_trip A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u    ; drives the pulse NOR and the trip latch
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ctl_trip

* strong inverter for the read pulse line
.subckt ctl_invx4 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=6u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends ctl_invx4

.subckt ctl_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A M VSS sg13_lv_nmos w=0.8u l=0.13u
XNB M B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends ctl_nand2

* clock gate
* Its output is also the inverted clock of all seven input registers.
.subckt ctl_nand2clk A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A M VSS sg13_lv_nmos w=1.2u l=0.13u
XNB M B VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends ctl_nand2clk

* gated clock driver
* The start pulse follows its rise, so the weak PMOS is part of the read
* timing. The NMOS is the stronger side, so that on the falling edge the
* registers' slaves close soon after their masters open.
.subckt ctl_invclk A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ctl_invclk

.subckt ctl_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=1u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=1u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ctl_nand3

.subckt ctl_nor2 A B Y VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=2u l=0.13u
XPB Y B M VDD sg13_lv_pmos w=2u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctl_nor2

* read pulse line driver
* B ends the pulse, so its NMOS is strong and its PMOS, which only starts the
* next pulse, is kept small to load the trip detector lightly.
.subckt ctl_rpnor A B Y VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=8u l=0.13u
XPB Y B M VDD sg13_lv_pmos w=4u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends ctl_rpnor

* sense enable driver, a strong NAND
.subckt ctl_nand2x4 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=4u l=0.13u
XNA Y A M VSS sg13_lv_nmos w=3u l=0.13u
XNB M B VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends ctl_nand2x4

* NAND3 sized to drive ctl_nand2x4
.subckt ctl_nand3x2 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=2u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=2u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=2u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=2u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends ctl_nand3x2

* half-width gates for nodes that only reach a few gate inputs
.subckt ctl_invs A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ctl_invs

.subckt ctl_nand2s A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNA Y A M VSS sg13_lv_nmos w=0.4u l=0.13u
XNB M B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends ctl_nand2s

.subckt ctl_nand3s A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctl_nand3s

.subckt ctl_nor2s A B Y VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B M VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ctl_nor2s

* AND with a half-width NAND ahead of a full inverter, for a fanout of several gates
.subckt ctl_and2f A B Y VDD VSS
X1 A B N VDD VSS ctl_nand2s
X2 N Y VDD VSS ctl_inv
.ends ctl_and2f

.subckt ctl_and2s A B Y VDD VSS
X1 A B N VDD VSS ctl_nand2s
X2 N Y VDD VSS ctl_invs
.ends ctl_and2s

.subckt ctl_and3s A B C Y VDD VSS
X1 A B C N VDD VSS ctl_nand3s
X2 N Y VDD VSS ctl_invs
.ends ctl_and3s

.subckt ctl_and2 A B Y VDD VSS
X1 A B N VDD VSS ctl_nand2
X2 N Y VDD VSS ctl_inv
.ends ctl_and2

.subckt ctl_and3 A B C Y VDD VSS
X1 A B C N VDD VSS ctl_nand3
X2 N Y VDD VSS ctl_inv
.ends ctl_and3

* delay stage: slow rise, fast fall
* The weak long devices set the rising delay, so the chain recovers within a
* few gate delays after its input falls and a back-to-back operation starts clean.
.subckt ctl_dly A Y VDD VSS
XP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N A VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XP2 Y N VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XN2 Y N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctl_dly

* short delay stage for the tails-first wait
* The tail node settles in about 0.25 ns at tt, so the precharge is released
* and the read pulse starts that long after the tails turn on.
.subckt ctl_dlyshort A Y VDD VSS
XP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N A VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XP2 Y N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN2 Y N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctl_dlyshort

* line driver for about 50 fF
.subckt ctl_bufhalf A Y VDD VSS
XP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 Y N VDD VDD sg13_lv_pmos w=3u l=0.13u
XN2 Y N VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends ctl_bufhalf

* hold delay of an input, two weak inverters
.subckt ctl_hold A Y VDD VSS
XN1 N1 A VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XP1 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XN2 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XP2 Y N1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u
.ends ctl_hold

* transparent-low latch, inverted output
.subckt ctl_latchl D CK CKB QB VDD VSS
XTN1 D CKB M VSS sg13_lv_nmos w=0.3u l=0.13u
XTP1 D CK M VDD sg13_lv_pmos w=0.3u l=0.13u
XI1 M QB VDD VSS ctl_inv
* The keeper is not minimum, because with a minimum one a late REN edge
* reached EN or WCLK and the REN hold came to -62.5 ps at fast_hot.
XI2 QB F VDD VSS ctl_inv
XTN2 F CK M VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 F CKB M VDD sg13_lv_pmos w=0.3u l=0.13u
.ends ctl_latchl

* rising-edge flip-flop
* CK and CKB come from the clock gate that the seven registers share. The
* transmission gates and keepers are minimum, so that the clock and a changing
* bit charge little.
.subckt ctl_dff D CK CKB Q VDD VSS
XTN1 D CKB M VSS sg13_lv_nmos w=0.15u l=0.13u
XTP1 D CK M VDD sg13_lv_pmos w=0.15u l=0.13u
XPM MB M VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNM MB M VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPMF MF MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNMF MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN2 MF CK M VSS sg13_lv_nmos w=0.15u l=0.13u
XTP2 MF CKB M VDD sg13_lv_pmos w=0.15u l=0.13u
XTN3 MB CK S VSS sg13_lv_nmos w=0.15u l=0.13u
XTP3 MB CKB S VDD sg13_lv_pmos w=0.15u l=0.13u
XPS Q S VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNS Q S VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPSF SF Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNSF SF Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN4 SF CKB S VSS sg13_lv_nmos w=0.15u l=0.13u
XTP4 SF CK S VDD sg13_lv_pmos w=0.15u l=0.13u
.ends ctl_dff

.subckt control CLK REN WEN LP A0 A1 A2 A3 RTBL RTWLB AQ0 AQ1 AQ2 AQ3 RP WP TAILEN TAILF LPQ PREB PREBF SE WCLK VDD VSS

* gate the clock on REN or WEN
* An edge with REN and WEN low neither starts an operation nor touches the
* latched inputs, so the later edges of a low-power read leave it running.
XEN REN WEN ENB VDD VSS ctl_nor2
XCKL CLK CLKB VDD VSS ctl_inv
XENL ENB CLK CLKB EN VDD VSS ctl_latchl
XCKN CLK EN CKGB VDD VSS ctl_nand2clk
XCKG CKGB CKG VDD VSS ctl_invclk

* gate the write clock on WEN without REN
XRENB REN RENB VDD VSS ctl_inv
XWEN WEN RENB WENB VDD VSS ctl_nand2
XWENL WENB CLK CLKB WENL VDD VSS ctl_latchl
XWCKN CLK WENL WCKB VDD VSS ctl_nand2
XWCKI WCKB WCKI VDD VSS ctl_inv
XWCK WCKI WCLK VDD VSS ctl_buf

* input registers
* The gated clock closes these registers about 0.2 ns after CLK at slow_cold,
* when the inputs may already change, so each input passes a hold delay.
XHA0 A0 AH0 VDD VSS ctl_hold
XHA1 A1 AH1 VDD VSS ctl_hold
XHA2 A2 AH2 VDD VSS ctl_hold
XHA3 A3 AH3 VDD VSS ctl_hold
XHR REN RENH VDD VSS ctl_hold
XHW WEN WENH VDD VSS ctl_hold
XHL LP LPH VDD VSS ctl_hold
XFA0 AH0 CKG CKGB AQ0 VDD VSS ctl_dff
XFA1 AH1 CKG CKGB AQ1 VDD VSS ctl_dff
XFA2 AH2 CKG CKGB AQ2 VDD VSS ctl_dff
XFA3 AH3 CKG CKGB AQ3 VDD VSS ctl_dff
XFR RENH CKG CKGB RQ VDD VSS ctl_dff
XFW WENH CKG CKGB WQ VDD VSS ctl_dff
XFL LPH CKG CKGB LQ VDD VSS ctl_dff
XLPB LQ LQB VDD VSS ctl_inv

* low-power hold, from the start of a low-power read to the end of its restore
* The loads' bypass and the fast precharge legs follow this and not LQ, so
* they sit in the same state between reads in both modes, and no read pays
* for the switching of the previous one's mode. RD starts it, two gates after
* LQ has settled, so a fast read after a low-power one sees no pulse. Four
* slow-rise stages keep the fast legs off while leg 0 restores the lines.
XLPN LQ RD LPN VDD VSS ctl_nand2s
XLPD1 LPN LPD1 VDD VSS ctl_dly
XLPD2 LPD1 LPD2 VDD VSS ctl_dly
XLPD3 LPD2 LPD3 VDD VSS ctl_dly
XLPD4 LPD3 LPD VDD VSS ctl_dly
XLPH LPD LPHOLD VDD VSS ctl_invs
XLPQ LPHOLD LPQ VDD VSS ctl_buf

* start pulse on the gated clock edge
XST1 CKG SD VDD VSS ctl_dly
XST2 SD S3 VDD VSS ctl_invs
XSTA CKG S3 START VDD VSS ctl_and2s

* busy latch, set by the start pulse and cleared when the operation is done
XBS START BUSY BUSYB VDD VSS ctl_nor2s
XBR DONE BUSYB BUSY VDD VSS ctl_nor2

* read and write phases
XWQB RQ RQB VDD VSS ctl_invs
XRD BUSY RQ RD VDD VSS ctl_and2f
XWR BUSY WQ RQB WR VDD VSS ctl_and3

* tails first, then the read pulse, and the precharge released as RWLB falls
* The input pairs draw their gate charge from the lines as the tails turn on,
* so the precharge holds the lines until the pulse has started.
* The tails turn off three gate delays after SE, once the latch has taken the
* preamp's difference, and not when the read ends about 0.5 ns later.
XSEB SE SEB VDD VSS ctl_inv
XTEA RD SEB TEN VDD VSS ctl_nand2
XTE TEN TAILEN VDD VSS ctl_invtail
XTFA RD LQB SEB TFN VDD VSS ctl_nand3
XTF TFN TAILF VDD VSS ctl_invtailf
XD1 RD D1 VDD VSS ctl_dlyshort
XD2 D1 D2 VDD VSS ctl_dlyshort
XPON RD D2 POFFB VDD VSS ctl_nand2
XPO POFFB POFF VDD VSS ctl_inv
XPB POFF PREB VDD VSS ctl_bufhalf
XPFN POFFB LPD PFI VDD VSS ctl_nand2
XPF PFI PREBF VDD VSS ctl_bufhalf

* read pulse, ended by the timing bitline
* The trip is latched until the read ends, because the selected timing device
* recharges RTBL from its own wordline once that returns high. RTLOW also ends
* RP directly, two gates ahead of the latch, to keep the loop from RTBL back
* to RWLB short.
XT1 RTBL RTLOW VDD VSS ctl_trip
XRDB RD RDB VDD VSS ctl_invs
XTRQ RDB TRIPB TRIP VDD VSS ctl_nor2s
XTRQB RTLOW TRIP TRIPB VDD VSS ctl_nor2s
XRPN RD D1 TRIPB RPN VDD VSS ctl_nand3
XRP RPN RTLOW RP VDD VSS ctl_rpnor

* sense enable from the end of the pulse
* The pulse has ended once the trip is latched and the replica wordline
* RTWLB is back high, so SE never fires while a cell still pulls its bitline.
* Fast reads fire SE there, and low-power reads start their delay there.
XSMF RTWLB TRIP LQB SMF VDD VSS ctl_nand3x2
XSLG TRIP RTWLB LQ L0 VDD VSS ctl_and3s
XSL1 L0 L1 VDD VSS ctl_dly
XSL2 L1 L2 VDD VSS ctl_dly
XSL3 L2 L3 VDD VSS ctl_dly
XSML L3 LQ SML VDD VSS ctl_nand2
XSE SMF SML SE VDD VSS ctl_nand2x4

* done: the output latch has taken the data, or the write pulse has ended
* XRDN, XDONE and XBR keep full width. Half-width gates here ended a fast read
* 80 ps sooner at fast_hot and cut its sense charge by 2% but not a low-power
* read's, which took lp_current past its limit.
XRE1 SE RE1 VDD VSS ctl_dly
XRDN RD RE1 RDNB VDD VSS ctl_nand2
* The write pulse is five stages, so that the pulse, the wordline's fall and
* DONE fit one 5 ns cycle at slow_cold; a storage node charges in about 0.5 ns.
XW1 WR W1 VDD VSS ctl_dly
XW2 W1 W2 VDD VSS ctl_dly
XW3 W2 W3 VDD VSS ctl_dly
XW4 W3 W4 VDD VSS ctl_dly
XW5 W4 WEND VDD VSS ctl_dly
XWEB WEND WENDB VDD VSS ctl_inv
XWPN WR WENDB WPN VDD VSS ctl_nand2
XWPI WPN WPI VDD VSS ctl_inv
XWP WPI WP VDD VSS ctl_buf
XWD1 WEND WD1 VDD VSS ctl_dly
XWD2 WD1 WD2 VDD VSS ctl_dly
XWDN WR WD2 WDNB VDD VSS ctl_nand2
XDONE RDNB WDNB DONE VDD VSS ctl_nand2
.ends control
