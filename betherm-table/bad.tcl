cell sg13g2_inv_1
library {unclosed
