.subckt pcm_cell bl vss reset=0 set_ohm=2.2k
rcell bl vss {reset > 0.5 ? 1meg : set_ohm}
cbitline bl vss 2p
.ends pcm_cell
