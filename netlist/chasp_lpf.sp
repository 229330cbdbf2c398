* chasp_lpf: reference second-order loop filter for the benches
.subckt chasp_lpf OUT VSS

* series branch
xr_zero OUT mid VSS rppd w=1u l=11.4u $ 3 kohm, zero near 1.8 MHz with c1
xc1_a mid VSS cap_cmim w=70.7u l=70.7u $ c1 is four 7.5 pF plates, 30 pF
xc1_b mid VSS cap_cmim w=70.7u l=70.7u
xc1_c mid VSS cap_cmim w=70.7u l=70.7u
xc1_d mid VSS cap_cmim w=70.7u l=70.7u

* shunt
xc2 OUT VSS cap_cmim w=44.7u l=44.7u $ c2 of 3 pF keeps the charge shared with the source nodes near 4%
.ends chasp_lpf
