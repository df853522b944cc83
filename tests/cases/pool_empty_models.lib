* A model library whose mos_tt section defines no model, so every cell deck that loads it fails in ngspice
.lib mos_tt
.endl mos_tt
