magic
tech ihp-sg13g2
timestamp 1798007796
<< checkpaint >>
rect -1000 2200 3000 3000
rect -1000 -200 3100 2200
rect -1000 -1000 3000 -200
<< hvptapdiff >>
rect 0 1985 2000 2000
rect 0 1955 15 1985
rect 1985 1955 2000 1985
rect 0 1940 2000 1955
rect 0 1925 60 1940
rect 0 75 15 1925
rect 45 75 60 1925
rect 1940 1925 2000 1940
rect 1940 1200 1955 1925
rect 1985 1200 2000 1925
rect 2040 800 2055 1200
rect 2085 800 2100 1200
rect 0 60 60 75
rect 1940 75 1955 800
rect 1985 75 2000 800
rect 1940 60 2000 75
rect 0 45 2000 60
rect 0 15 15 45
rect 1985 15 2000 45
rect 0 0 2000 15
<< hvptapdiffcont >>
rect 15 1955 1985 1985
rect 15 75 45 1925
rect 1955 1200 1985 1925
rect 2055 800 2085 1200
rect 1955 75 1985 800
rect 15 15 1985 45
<< end >>
