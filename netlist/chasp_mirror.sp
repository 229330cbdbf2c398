* chasp_mirror: cascode mirror bank with steered legs
.subckt chasp_mirror IREF RANGE EN SRC_P SRC_N DUM IBUF VDD VSS

* reference diode
* the cascode and a replica range switch put the diode's drain where the leg drains sit, and its gate hangs on the cascode drain
xref nref IREF VSS VSS sg13_lv_nmos w=13.6u l=3u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u $ 10 uA, two of the leg's five fingers
xref_sw nref_cas VDD nref VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ replica of a leg's range switch at the same current density
xref_cas IREF vbnc nref_cas VSS sg13_lv_nmos w=6.4u l=2u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u $ leg cascode at the reference's current density

* feeder of the pmos diode
* two by two leg units in series and parallel carry one leg's current with four legs' area, at the leg's own channel length
xfeed_low1 nfeedm IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_low2 nfeedm IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_high1 nfeed IREF nfeedm VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_high2 nfeed IREF nfeedm VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_sw nfeed_cas VDD nfeed VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of a leg's range switch
xfeed_cas pbias vbnc nfeed_cas VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ leg cascode

* pmos diode, built like the feeder
xpd_high1 ppdm pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_high2 ppdm pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_low1 ppd pbias ppdm VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_low2 ppd pbias ppdm VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_sw ppd_cas VSS ppd VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ replica of a leg's range switch
xpd_cas pbias vbpc ppd_cas VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ leg cascode

* cascode bias
* vbnc takes its current from the vbpc branch, not from the pmos mirror, so the bank cannot rest with both at zero
xvbpc_sink vbpc IREF VSS VSS sg13_lv_nmos w=27.2u l=3u ng=4 as=7.208p ad=5.168p ps=42.92u pd=28.72u $ 20 uA, four reference fingers, so that the bias lines recover faster from a range switch
xvbpc_diode vbpc vbpc VDD VDD sg13_lv_pmos w=8.4u l=2u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u $ weak device, four times as wide as for 5 uA, pmos leg drain just inside saturation in ss_cold after the range switch
xvbnc_src vbnc vbpc VDD VDD sg13_lv_pmos w=8.4u l=2u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u $ copy of the vbpc diode
xvbnc_diode vbnc vbnc VSS VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ weak device, four times as wide as for 5 uA, leg drain just above its saturation voltage in ss_cold after the range switch

* cascode bias decoupling
* The cascode gates follow their sources, so without these caps the bias lines ride on src_p and src_n
* through the cascode overlaps, and the source nodes read about 40% larger.
xc_vbnc vbnc VSS cap_cmim w=26u l=26u $ about 1 pF
xc_vbpc vbpc VDD cap_cmim w=26u l=26u $ about 1 pF

* enable and range logic
xen_n enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xen_p enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xcopy_n en_copy enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xcopy_p en_copy enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xrange_n rangeb RANGE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xrange_p rangeb RANGE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xhigh_n1 high_p EN high_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xhigh_n2 high_mid RANGE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xhigh_p1 high_p EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xhigh_p2 high_p RANGE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xlow_n1 low_p EN low_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xlow_n2 low_mid rangeb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xlow_p1 low_p EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xlow_p2 low_p rangeb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xhigh_inv_n high_n high_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xhigh_inv_p high_n high_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
xlow_inv_n low_n low_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xlow_inv_p low_n low_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum

* leg charge cancellers
* The legs leave triode when EN rises and give back part of their channel charge, which lifts IREF and
* pulls pbias down by over 20 mV. Each canceller is a gate of the same kind that inverts at the same
* moment and takes up that charge, so it tracks the legs over the corners and draws no current.
xcancel_n enb IREF enb VSS sg13_lv_nmos w=45u l=3u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u $ 135 um2, about a third of the gate area of the legs that start
xcancel_p en_copy pbias en_copy VDD sg13_lv_pmos w=70u l=1.5u ng=4 as=18.55p ad=13.3p ps=107.12u pd=71.52u $ 105 um2, about a quarter of the up legs, set on the step of pbias

* nmos legs
xdn_leg0 ndn0 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_leg1 ndn1 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_leg2 ndn2 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_leg3 ndn3 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching

* nmos range switches, at the cascode sources so that only cascode drains load src_n
xdn_pump_sw0 ndn_pump0 EN ndn0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on while enabled
xdn_dump_sw0 ndn_dump0 VSS ndn0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ never on, loads leg 0 like the others
xdn_pump_sw1 ndn_pump1 high_n ndn1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few mV at 25 uA in ss_cold, off the pump node
xdn_dump_sw1 ndn_dump1 low_n ndn1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as its pump switch
xdn_pump_sw2 ndn_pump2 high_n ndn2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few mV at 25 uA in ss_cold, off the pump node
xdn_dump_sw2 ndn_dump2 low_n ndn2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as its pump switch
xdn_pump_sw3 ndn_pump3 high_n ndn3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few mV at 25 uA in ss_cold, off the pump node
xdn_dump_sw3 ndn_dump3 low_n ndn3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as its pump switch

* nmos cascodes
xdn_pump_cas0 SRC_N vbnc ndn_pump0 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion, narrow to keep src_n small
xdn_dump_cas0 DUM vbnc ndn_dump0 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the pump cascode
xdn_pump_cas1 SRC_N vbnc ndn_pump1 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion, narrow to keep src_n small
xdn_dump_cas1 DUM vbnc ndn_dump1 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the pump cascode
xdn_pump_cas2 SRC_N vbnc ndn_pump2 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion, narrow to keep src_n small
xdn_dump_cas2 DUM vbnc ndn_dump2 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the pump cascode
xdn_pump_cas3 SRC_N vbnc ndn_pump3 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion, narrow to keep src_n small
xdn_dump_cas3 DUM vbnc ndn_dump3 VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the pump cascode

* pmos legs
xup_leg0 pup0 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_leg1 pup1 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_leg2 pup2 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_leg3 pup3 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching

* pmos range switches
xup_pump_sw0 pup_pump0 enb pup0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ on while enabled
xup_dump_sw0 pup_dump0 VDD pup0 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ never on, loads leg 0 like the others
xup_pump_sw1 pup_pump1 high_p pup1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ a few mV at 25 uA in ss_cold, off the pump node
xup_dump_sw1 pup_dump1 low_p pup1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as its pump switch
xup_pump_sw2 pup_pump2 high_p pup2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ a few mV at 25 uA in ss_cold, off the pump node
xup_dump_sw2 pup_dump2 low_p pup2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as its pump switch
xup_pump_sw3 pup_pump3 high_p pup3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ a few mV at 25 uA in ss_cold, off the pump node
xup_dump_sw3 pup_dump3 low_p pup3 VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as its pump switch

* pmos cascodes
xup_pump_cas0 SRC_P vbpc pup_pump0 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain on src_p
xup_dump_cas0 DUM vbpc pup_dump0 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ same as the pump cascode
xup_pump_cas1 SRC_P vbpc pup_pump1 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain on src_p
xup_dump_cas1 DUM vbpc pup_dump1 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ same as the pump cascode
xup_pump_cas2 SRC_P vbpc pup_pump2 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain on src_p
xup_dump_cas2 DUM vbpc pup_dump2 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ same as the pump cascode
xup_pump_cas3 SRC_P vbpc pup_pump3 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain on src_p
xup_dump_cas3 DUM vbpc pup_dump3 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ same as the pump cascode

* buffer bias sink
xibuf_src nibuf IREF VSS VSS sg13_lv_nmos w=13.6u l=3u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u $ 10 uA, same as the reference
xibuf_cas nibufc vbnc nibuf VSS sg13_lv_nmos w=6.4u l=2u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u $ same as the reference cascode
xibuf_en IBUF EN nibufc VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA at a few mV
.ends chasp_mirror
