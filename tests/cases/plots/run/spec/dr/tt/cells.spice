* The cells of bench dr
* resonator, extracted by Magic
