* The pair's load in the delay line: its two coarse drivers, each driving the
* legs of four blenders.
.subckt pair_load sd ld sup vss
xshort sd sdb sup vss blend_driver
xlong ld ldb sup vss blend_driver
csdb sdb vss 0.15p ; legs of four blenders and wire
cldb ldb vss 0.15p ; legs of four blenders and wire
csd sd vss 10f ; wire estimate
cld ld vss 10f ; wire estimate
.ends pair_load
