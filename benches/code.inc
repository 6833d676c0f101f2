* Static trim code from the parameter trimcode
vbit4 bit4 0 dc {floor(trimcode/16) - 2*floor(trimcode/32)}
vbit3 bit3 0 dc {floor(trimcode/8) - 2*floor(trimcode/16)}
vbit2 bit2 0 dc {floor(trimcode/4) - 2*floor(trimcode/8)}
vbit1 bit1 0 dc {floor(trimcode/2) - 2*floor(trimcode/4)}
vbit0 bit0 0 dc {trimcode - 2*floor(trimcode/2)}
