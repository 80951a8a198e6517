.subckt wailog_channel VDD VSS IIN IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT

* BLOCKS
Xbias VDD VSS IBIAS PREF bias
Xdac VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PREF IT trim_dac
Xconv VDD VSS IIN NODEA ICONV conveyor
Xcore VDD VSS NODEA OUTA OUTB IT ICONV VG NB resonator
Xout VDD VSS OUTA IOUT VG NB IT out_mirror

* WIRE LOADS
* Estimated at 0.15 fF/um over the routes between blocks. The nets of the drawn resonator
* (IT, NODEA, ICONV, OUTA, VG, NB) carry no estimate: their wiring comes from its extraction.
CwIIN IIN VSS 30f
CwIBIAS IBIAS VSS 20f
CwPREF PREF VSS 15f
CwIOUT IOUT VSS 30f
CwT4 TRIM4 VSS 15f
CwT3 TRIM3 VSS 15f
CwT2 TRIM2 VSS 15f
CwT1 TRIM1 VSS 15f
CwT0 TRIM0 VSS 15f
.ends
