# Every layer that the rules need, with no rule broken. The N+ Activ lies 5 um from the tie, each
# metal from Metal1 to Metal5 holds a 1 um line 1 um from a 0.5 um line over 5 um, and TopMetal2
# holds one line.
Activ = [[0, 0, 1, 1], [5, 0, 6, 1]]
pSD = [[-0.2, -0.2, 1.2, 1.2]]
Metal1 = [[0, 0, 1, 5], [2, 0, 2.5, 5]]
Metal2 = [[0, 0, 1, 5], [2, 0, 2.5, 5]]
Metal3 = [[0, 0, 1, 5], [2, 0, 2.5, 5]]
Metal4 = [[0, 0, 1, 5], [2, 0, 2.5, 5]]
Metal5 = [[0, 0, 1, 5], [2, 0, 2.5, 5]]
TopMetal2 = [[0, 0, 10, 10]]
