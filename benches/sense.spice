* SENSE REPLICAS
* Drawn blocks run as extracted netlists, whose devices are renumbered and split by finger, so a
* bench reads ids, gm, vds and vdss from a copy of the device at its four terminal voltages. The
* copy draws its current from its own sources and never loads the circuit.

.subckt sense_nmos drain gate source bulk w=1u l=1u ng=1
ECOPYD copyd 0 drain 0 1
ECOPYG copyg 0 gate 0 1
ECOPYS copys 0 source 0 1
ECOPYB copyb 0 bulk 0 1
* Mismatch is off, so in a mismatch sample the copy reads the nominal device at the real one's voltages.
XM copyd copyg copys copyb sg13_hv_nmos w={w} l={l} ng={ng} mm_ok=0
.ends sense_nmos

.subckt sense_pmos drain gate source bulk w=1u l=1u ng=1
ECOPYD copyd 0 drain 0 1
ECOPYG copyg 0 gate 0 1
ECOPYS copys 0 source 0 1
ECOPYB copyb 0 bulk 0 1
XM copyd copyg copys copyb sg13_hv_pmos w={w} l={l} ng={ng} mm_ok=0
.ends sense_pmos
