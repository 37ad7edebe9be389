* Mid trim and the 50 Ohm source for the benches that drive the static chain directly,
* without the track-and-hold.
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 trim_high 1k
rinp vinp_src vinp 50
rinn vinn_src vinn 50
