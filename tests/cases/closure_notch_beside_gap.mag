magic
tech ihp-sg13g2
timestamp 1798008214
<< checkpaint >>
rect -1000 2450 3000 3000
rect -1000 2050 3030 2450
rect -1000 -50 3100 2050
rect -1000 -450 3030 -50
rect -1000 -1000 3000 -450
<< hvptapdiff >>
rect 0 1985 2000 2000
rect 0 1955 15 1985
rect 1985 1955 2000 1985
rect 0 1940 2000 1955
rect 0 1925 60 1940
rect 0 75 15 1925
rect 45 75 60 1925
rect 1940 1925 2000 1940
rect 1940 1450 1955 1925
rect 1985 1450 2000 1925
rect 1970 1050 1985 1450
rect 2015 1050 2030 1450
rect 1970 550 1985 950
rect 2015 550 2030 950
rect 0 60 60 75
rect 1940 75 1955 550
rect 1985 75 2000 550
rect 1940 60 2000 75
rect 0 45 2000 60
rect 0 15 15 45
rect 1985 15 2000 45
rect 0 0 2000 15
<< hvptapdiffcont >>
rect 15 1955 1985 1985
rect 15 75 45 1925
rect 1955 1450 1985 1925
rect 1985 1050 2015 1450
rect 1985 550 2015 950
rect 1955 75 1985 550
rect 15 15 1985 45
<< end >>
