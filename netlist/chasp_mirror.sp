* chasp_mirror: cascode mirror bank with steered legs
.subckt chasp_mirror IREF RANGE EN SRC_P SRC_N DUM IBUF VDD VSS

* reference diode
* the cascode puts the diode's drain where the leg drains sit, and its gate hangs on the cascode drain
xref nref IREF VSS VSS sg13_lv_nmos w=13.6u l=3u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u $ 10 uA, two of the leg's five fingers
xref_cas IREF vbnc nref VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u $ two of the leg cascode's five fingers

* feeder of the pmos diode
* two by two leg units in series and parallel carry one leg's current with four legs' area, at the leg's own channel length
xfeed_low1 nfeedm IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_low2 nfeedm IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_high1 nfeed IREF nfeedm VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_high2 nfeed IREF nfeedm VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ leg unit
xfeed_cas pbias vbnc nfeed VSS sg13_lv_nmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ leg cascode

* pmos diode, built like the feeder
xpd_high1 ppdm pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_high2 ppdm pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_low1 ppd pbias ppdm VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_low2 ppd pbias ppdm VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ leg unit
xpd_cas pbias vbpc ppd VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ leg cascode

* cascode bias
* vbnc takes its current from the vbpc branch, not from the pmos mirror, so the bank cannot rest with both at zero
xvbpc_sink vbpc IREF VSS VSS sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u $ 5 uA, one reference finger
xvbpc_diode vbpc vbpc VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ weak device, pmos leg drain near 150 mV below the supply
xvbnc_src vbnc vbpc VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ copy of the vbpc diode
xvbnc_diode vbnc vbnc VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak device, nmos leg drain near 150 mV

* nmos legs
xdn_src0 ndn0 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_src1 ndn1 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_src2 ndn2 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_src3 ndn3 IREF VSS VSS sg13_lv_nmos w=34u l=3u ng=5 as=7.48p ad=7.48p ps=43u pd=43u $ 25 uA at gm/Id near 14, 102 um2 for matching
xdn_cas0 dn0 vbnc ndn0 VSS sg13_lv_nmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ gm/Id near 18, narrower lets the reference cascode drop out at ff_hot
xdn_cas1 dn1 vbnc ndn1 VSS sg13_lv_nmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ gm/Id near 18, narrower lets the reference cascode drop out at ff_hot
xdn_cas2 dn2 vbnc ndn2 VSS sg13_lv_nmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ gm/Id near 18, narrower lets the reference cascode drop out at ff_hot
xdn_cas3 dn3 vbnc ndn3 VSS sg13_lv_nmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ gm/Id near 18, narrower lets the reference cascode drop out at ff_hot

* pmos legs
xup_src0 pup0 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_src1 pup1 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_src2 pup2 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_src3 pup3 pbias VDD VDD sg13_lv_pmos w=72u l=1.5u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u $ 25 uA at gm/Id near 14, 108 um2 for matching
xup_cas0 up0 vbpc pup0 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain
xup_cas1 up1 vbpc pup1 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain
xup_cas2 up2 vbpc pup2 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain
xup_cas3 up3 vbpc pup3 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ about 140 mV saturation voltage, small shared drain

* enable and range logic
xen_n enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, logic minimum
xen_p enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static, logic minimum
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

* nmos leg steering
* the enable opens these switches and leaves the bias running, because recharging the gate lines from the 10 uA reference takes about 350 ns
xdn_pump0 SRC_N EN dn0 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as the switched legs
xdn_dump0 DUM VSS dn0 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ never on, loads leg 0 like the others
xdn_pump1 SRC_N high_n dn1 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_n
xdn_dump1 DUM low_n dn1 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as its pump switch
xdn_pump2 SRC_N high_n dn2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_n
xdn_dump2 DUM low_n dn2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as its pump switch
xdn_pump3 SRC_N high_n dn3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_n
xdn_dump3 DUM low_n dn3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as its pump switch

* pmos leg steering
xup_pump0 SRC_P enb up0 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the switched legs
xup_dump0 DUM VDD up0 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ never on, loads leg 0 like the others
xup_pump1 SRC_P high_p up1 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_p
xup_dump1 DUM low_p up1 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as its pump switch
xup_pump2 SRC_P high_p up2 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_p
xup_dump2 DUM low_p up2 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as its pump switch
xup_pump3 SRC_P high_p up3 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 25 uA at under 20 mV in ss_cold, shared drain on src_p
xup_dump3 DUM low_p up3 VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as its pump switch

* buffer bias sink
xibuf_src nibuf IREF VSS VSS sg13_lv_nmos w=13.6u l=3u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u $ 10 uA, same as the reference
xibuf_cas nibufc vbnc nibuf VSS sg13_lv_nmos w=9.6u l=2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u $ same as the reference cascode
xibuf_en IBUF EN nibufc VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA at a few mV
.ends chasp_mirror
