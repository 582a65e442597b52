# Boxes per layer as [x1, y1, x2, y2] in um.
# The far corner of the N+ Activ lies 12 um across and 15.98 um up from the tie's corner (19.984 um).
# The P+ Activ in NWell beside that corner is no tie, and the Activ in the second NWell is an NWell tie.
Activ = [
    [0, 0, 1, 1],           # substrate tie
    [1.5, 1.5, 13, 16.98],  # N+
    [14, 18, 15, 19],       # P+ in NWell
    [52, 2, 54, 4],         # NWell tie
]
pSD = [[-0.2, -0.2, 1.2, 1.2], [13.8, 17.8, 15.2, 19.2]]
NWell = [[13.5, 17.5, 16, 20], [50, 0, 56, 6]]
