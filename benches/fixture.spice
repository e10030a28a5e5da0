* reference from the soc
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 1p

* dut
xcore vdd 0 en vref osc pomtic_core

* osc drives one standard-cell input, on the logic supply
vlogic logic 0 {vdd}
xbuffer osc_buffered osc logic 0 sg13g2_buf_1
cbuffer osc_buffered 0 5f
