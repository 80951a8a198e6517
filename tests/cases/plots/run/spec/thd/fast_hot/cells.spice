* The cells of bench thd
* resonator, extracted by Magic
