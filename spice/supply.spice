* supply_line: the level above's feed of hacvar's VDD (a bond wire or a long grid), with no decoupling of its own
.subckt supply_line SRC VDD
LSUP SRC M 1n
RSUP M VDD 0.2
.ends supply_line
