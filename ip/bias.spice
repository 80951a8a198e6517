.subckt bias VDD VSS IBIAS PREF

* REFERENCE
* Long lv NMOS in weak inversion still gains about 3% of current for 80 mV more drain
* voltage, so the mirror drain is cascoded to the input diode voltage.

* input diode stack
XDIODE_LOW_0 diode_mid diode_mid VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak W/L lifts VGS, mirror keeps 5 UT at fast_hot
XDIODE_LOW_1 diode_mid diode_mid VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIODE_LOW_2 diode_mid diode_mid VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIODE_LOW_3 diode_mid diode_mid VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIODE_HIGH_0 IBIAS IBIAS diode_mid VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lifts IBIAS, less current in the 1 GOhm source
XDIODE_HIGH_1 IBIAS IBIAS diode_mid VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIODE_HIGH_2 IBIAS IBIAS diode_mid VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIODE_HIGH_3 IBIAS IBIAS diode_mid VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* quarter-current cascoded copy
XMIRROR mirror_mid diode_mid VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one of four input units
XCASCODE PREF IBIAS mirror_mid VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same density as DIODE_HIGH

* PMOS diode of DAC units
XPREF_00 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trim_dac unit, 16 of them give IBIAS/64 each
XPREF_01 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_02 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_03 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_04 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_05 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_06 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_07 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_08 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_09 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_10 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_11 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_12 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_13 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_14 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPREF_15 PREF PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
