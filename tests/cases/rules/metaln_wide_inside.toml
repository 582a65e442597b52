# Drawn on Metal2 and moved to Metal3 to Metal5 by the tests.
# A 0.4 um line with a 0.21 um line 0.25 um beside it over 5 um. The two 0.38 um lines at 0.22 um
# are not wider than 0.39 um.
Metal2 = [
    [0, 0, 0.4, 5],
    [0.65, 0, 0.86, 5],
    [10, 0, 10.38, 5],
    [10.6, 0, 10.98, 5],
]
