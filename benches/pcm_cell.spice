.subckt pcm_cell bl vss reset=0
rcell bl vss {reset > 0.5 ? 1meg : 2.2k}
cbitline bl vss 2p
.ends pcm_cell
