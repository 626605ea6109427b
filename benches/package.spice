* Package net of one supply pin
.subckt package board die ref params: lb=0.2n
rpin board mid 0.1
lpin mid die {lb}
cdie die ref 0.1p
.ends package
