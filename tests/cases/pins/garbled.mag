magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797898941
<< checkpaint >>
rect -1000 -1000 3000 3000
<< metal2 >>
rect 0 0 2000 1000
<< metal6 >>
rect 0 100 100 900
use leaf  leaf_0
timestamp 1797898940
transform -1 0 2000 0 1 1000
box 0 0 500 400
<< labels >>
rlabel metal6 0 100 100 900 0 RFIN
port 1 nsew
flabel metal2 1900 0 2000 200 0 FreeSans 80 0 0 0 VSS
port 2 nsew
rlabel metal2 500 500 600 600 0 MID
<< end >>
