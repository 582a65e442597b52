# Wide lines of different widths facing each other. On Metal1 a 10.5 um line faces a 0.5 um line
# 0.4 um away over 12 um, so M1.f applies. On Metal2 a 0.45 um line faces a 0.3 um line 0.235 um
# away over 5 um, so M2.e applies.
Metal1 = [[0, 0, 10.5, 12], [10.9, 0, 11.4, 12]]
Metal2 = [[0, 0, 0.45, 5], [0.685, 0, 0.985, 5]]
