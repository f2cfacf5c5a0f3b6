* ------------------------------------------------------------------------------------------
* ladder.sp
* Comparator threshold ladder, rppd 3:2:3
* ------------------------------------------------------------------------------------------
.subckt ladder VRLP VRLN VTH_HI VTH_LO VSS

* Units
* Eight equal 0.93 kohm units, each its own instance, so that every ratio is a ratio of
* identical parts. w = 3 um holds the tap sigma near 0.3 mV (ss_cold samples).
XR1 VRLP   N1     VSS rppd w=3u l=10.5u
XR2 N1     N2     VSS rppd w=3u l=10.5u
XR3 N2     VTH_HI VSS rppd w=3u l=10.5u
XR4 VTH_HI N3     VSS rppd w=3u l=10.5u
XR5 N3     VTH_LO VSS rppd w=3u l=10.5u
XR6 VTH_LO N4     VSS rppd w=3u l=10.5u
XR7 N4     N5     VSS rppd w=3u l=10.5u
XR8 N5     VRLN   VSS rppd w=3u l=10.5u

* Tap decoupling
* 0.5 pF takes the comparators' track-switch kick (1.0 to 2.1 mV, common to both taps) and
* returns it through the end units with tau = 2 ns. A larger capacitor only slows the recovery.
XCh VTH_HI VSS cap_cmim w=18u l=18u
XCl VTH_LO VSS cap_cmim w=18u l=18u

.ends ladder
