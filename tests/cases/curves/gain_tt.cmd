signoff sim signoff/strathmix.toml gain --corner tt -j 2 --out build/curves/gain_tt
abc1234
