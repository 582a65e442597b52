# A 5.5 um line with a 2 um line 5.1 um beside it over 60 um. The line 3 um to its left runs only
# 45 um, and the pair at 4 um to the right has its wide line inside IND.
TopMetal2 = [
    [0, 0, 5.5, 60],
    [10.6, 0, 12.6, 60],
    [-5, 5, -3, 50],
    [100, 0, 105.5, 60],
    [109.5, 0, 111.5, 60],
]
IND = [[99, -1, 106.5, 61]]
