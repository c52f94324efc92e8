* hbt switching quad with loads and base bias

.subckt quad a b lo_p lo_n if_p if_n vqb vl vss

* switches, pair a and pair b cross-coupled
xqa1 if_p lo_p a vss npn13G2 Nx=2
xqa2 if_n lo_n a vss npn13G2 Nx=2
xqb1 if_n lo_p b vss npn13G2 Nx=2
xqb2 if_p lo_n b vss npn13G2 Nx=2
* 1.8 mA a pair, 0.9 mA per emitter when on

* base bias
xrbp vqb lo_p vss rppd w=1e-6 l=3.58e-6
xrbn vqb lo_n vss rppd w=1e-6 l=3.58e-6
* 1 kohm, far above the base input impedance at 77 ghz

* loads
xrlp vl if_p vss rppd w=2e-6 l=4.65e-6
xrln vl if_n vss rppd w=2e-6 l=4.65e-6
* 640 ohm, 0.45 v drop at 0.7 mA. vl is vcc through the header in if_buffer while mixing

.ends quad
