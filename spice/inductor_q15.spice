* lumped inductor with Q of 15 at 77 GHz
* the kit has no inductor model, so this one stands outside the drawn core

.subckt inductor_q15 p n l=100p
rs p mid r={2*3.14159265*77e9*l/15}
ls mid n {l}
.ends inductor_q15
