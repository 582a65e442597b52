# As lu_b_inside, with the far corner of the N+ Activ 16.02 um up (20.016 um from the tie).
Activ = [
    [0, 0, 1, 1],           # substrate tie
    [1.5, 1.5, 13, 17.02],  # N+
    [14, 18, 15, 19],       # P+ in NWell
    [52, 2, 54, 4],         # NWell tie
]
pSD = [[-0.2, -0.2, 1.2, 1.2], [13.8, 17.8, 15.2, 19.2]]
NWell = [[13.5, 17.5, 16, 20], [50, 0, 56, 6]]
