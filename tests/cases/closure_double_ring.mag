magic
tech ihp-sg13g2
timestamp 1797973613
<< checkpaint >>
rect -1200 -1200 3200 3200
<< ptapdiff >>
rect 0 1985 2000 2000
rect 0 1955 15 1985
rect 1985 1955 2000 1985
rect 0 1940 2000 1955
rect 0 1925 60 1940
rect 0 75 15 1925
rect 45 75 60 1925
rect 0 60 60 75
rect 1940 1925 2000 1940
rect 1940 75 1955 1925
rect 1985 75 2000 1925
rect 1940 60 2000 75
rect 0 45 2000 60
rect 0 15 15 45
rect 1985 15 2000 45
rect 0 0 2000 15
<< ntapdiff >>
rect -200 2185 2200 2200
rect -200 2155 -185 2185
rect 2185 2155 2200 2185
rect -200 2140 2200 2155
rect -200 2125 -140 2140
rect -200 -125 -185 2125
rect -155 -125 -140 2125
rect 2140 2125 2200 2140
rect -200 -140 -140 -125
rect 2140 -125 2155 2125
rect 2185 -125 2200 2125
rect 2140 -140 2200 -125
rect -200 -155 2200 -140
rect -200 -185 -185 -155
rect 2185 -185 2200 -155
rect -200 -200 2200 -185
<< ptapdiffcont >>
rect 15 1955 1985 1985
rect 15 75 45 1925
rect 1955 75 1985 1925
rect 15 15 1985 45
<< ntapdiffcont >>
rect -185 2155 2185 2185
rect -185 -125 -155 2125
rect 2155 -125 2185 2125
rect -185 -185 2185 -155
<< end >>
