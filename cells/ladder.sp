* ladder: the comparators' threshold ladder, rppd 3:2:3 between the ladder's own reference pins.
* VRLP (0.84 V) and VRLN (0.24 V) each come through their own 50 ohms from the bench, so the
* DAC's reference feeds carry no DC current (design review DR2).
*   VTH_HI = VRLN + 5/8 (VRLP - VRLN) = 0.615 V     VTH_LO = VRLN + 3/8 (VRLP - VRLN) = 0.465 V
* Eight equal unit resistors (3 + 2 + 3), each its own instance, so every ratio is a ratio of
* identical parts: the sheet resistance, its corners and its temperature coefficient cancel.
* Unit: w = 3 um, l = 10.5 um, about 0.93 kohm (260 ohm/sq plus heads): 7.4 kohm in all,
* 80 uA from the reference pins (none from VDD). The width keeps the unit's mismatch small.
* The 50-ohm feeds move the taps by -/+ 12.5 ohm x I = 1.0 mV (computed: VTH_HI = 0.615 V
* - 12.5 ohm x I, VTH_LO = 0.465 V + 12.5 ohm x I; within the 2 mV budget).
* Taps: 0.5 pF cmim each to VSS. When P1E closes the comparators' track switches, their gate
* edges kick both taps the same way by 1.0 to 2.1 mV; that common-mode kick returns through the
* three end units (2.8 kohm, 3.6 kohm at ss_cold) with tau = 2 ns, within 0.1 mV in under
* 5 ns. A larger capacitor would only slow the recovery (at 26 uA the first cut took 14 ns,
* at 60 uA 6 ns at ss_cold).
.subckt ladder VRLP VRLN VTH_HI VTH_LO VSS
XR1 VRLP N1     VSS rppd w=3u l=10.5u   ; upper three units: 3/8 of the span
XR2 N1   N2     VSS rppd w=3u l=10.5u   ; w = 3 um: tap sigma about 0.3 mV in the ss_cold samples
XR3 N2   VTH_HI VSS rppd w=3u l=10.5u  ; upper unit 3 of 3, ends at VTH_HI
XR4 VTH_HI N3   VSS rppd w=3u l=10.5u   ; middle two units: 2/8, the 150 mV between the taps
XR5 N3   VTH_LO VSS rppd w=3u l=10.5u  ; middle unit 2 of 2, ends at VTH_LO
XR6 VTH_LO N4   VSS rppd w=3u l=10.5u   ; lower three units: 3/8
XR7 N4   N5     VSS rppd w=3u l=10.5u  ; lower unit 2 of 3
XR8 N5   VRLN   VSS rppd w=3u l=10.5u  ; lower unit 3 of 3, to VRLN
XCh VTH_HI VSS cap_cmim w=18u l=18u   ; 0.5 pF tap decoupling (see above)
XCl VTH_LO VSS cap_cmim w=18u l=18u  ; 0.5 pF on VTH_LO, the same as on VTH_HI
.ends ladder
