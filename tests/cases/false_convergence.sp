* a B-source with strong positive feedback, swept past its fold: ngspice reports no error
Vin in 0 0
Bx x 0 V = 5*tanh(1000*(v(x)-v(in)))
R1 x 0 1k
.control
dc Vin -6 6 0.5
let x_at = v(x)[23]
let in_at = v(in)[23]
let residual = x_at - 5*tanh(1000*(x_at-in_at))
print in_at x_at residual
.endc
.end
