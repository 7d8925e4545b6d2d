magic
tech ihp-sg13g2
timestamp 1797973613
<< checkpaint >>
rect -960 1300 1060 1350
rect -1000 1100 1100 1300
rect -1000 -1000 1500 1100
rect -960 -1050 1060 -1000
<< hvnmos >>
rect 40 0 60 300
<< hvndiff >>
rect 0 0 40 300
rect 60 0 100 300
<< poly >>
rect 40 300 60 350
rect 40 -50 60 0
<< metal1 >>
rect 0 0 500 100
<< end >>
