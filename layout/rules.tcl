# SG13G2 drawing rules

# All values in um, from the SG13G2 layout rules (rule names as there).
# Magic's contact types hold the cut plus the metal enclosure that Magic
# adds itself, so cut sizes below are the sizes painted in Magic.
namespace eval kp {
    variable rules [dict create \
        grid     0.005 \
        Act.a    0.15  \
        Act.b    0.21  \
        Act.c    0.23  \
        Gat.a    0.13  \
        Gat.b    0.18  \
        Gat.c    0.18  \
        Gat.d    0.07  \
        Cnt.a    0.16  \
        Cnt.b    0.18  \
        Cnt.c    0.07  \
        Cnt.d    0.07  \
        Cnt.e    0.14  \
        Cnt.f    0.11  \
        M1.a     0.16  \
        M1.b     0.18  \
        M1.c1    0.05  \
        V1.cut   0.20  \
        V1.c     0.005 \
        V1.c1    0.045 \
        M2.a     0.20  \
        M2.b     0.21  \
        M2.c1    0.045 \
        M2.d     0.144 \
        NW.a     0.62  \
        NW.b     0.62  \
        NW.c     0.31  \
        NW.d     0.31  \
        NW.e     0.24  \
        pSD.j    0.33  \
        Act.d    0.122 \
        Gat.e    0.09  \
        M1.e     0.22  \
        M2.e     0.24  \
        V1.b     0.22  \
        NW.f     0.24  \
        pSD.a    0.31  \
        pSD.b    0.31  \
        pSD.c    0.18  \
        pSD.d    0.18  \
        Cnt.g1   0.09  \
        Cnt.g2   0.09  \
        LU.a     20.0  \
        LU.b     20.0  \
    ]

    # Minimum width rule of each paintable layer
    variable width_rule [dict create \
        ndiff Act.a  pdiff Act.a  psd Act.a  nsd Act.a \
        poly  Gat.a  \
        m1    M1.a   m2 M2.a \
        nwell NW.a   \
        ndc Cnt.a  pdc Cnt.a  psc Cnt.a  nsc Cnt.a  pc Cnt.a \
        via1 V1.cut \
    ]
}
