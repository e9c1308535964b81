# sizes of the bit cores, as the layout script keeps them
set SIZES {
    bit45_core {
        hp {nf 38 rl 12.45 cw 21.23 names {M1 M2 R1 R2 C1 C2 C3 C4}}
        lp {nf 38 rl 12.45 cw 9.69  names {M3 M4 R3 R4 C5 C6}}
    }
    bit180_core {
        hp {nf 24 rl 20.28 cw 18.16 names {M1 M2 R1 R2 C1 C2}}
        lp {nf 20 rl 24.53 cw 24.40 names {M3 M4 R3 R4 C3 C4}}
    }
    bit90_core {
        hp {nf 42 rl 11.17 cw 22.84 names {M1 M2 R1 R2 C1 C2}}
        lp {nf 48 rl 9.66  cw 13.85 names {M3 M4 R3 R4 C3 C4}}
    }
}
