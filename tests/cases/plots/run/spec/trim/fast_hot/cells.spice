* The cells of bench trim
* resonator, extracted by Magic
