* nokit resistor models for the coefficient reader

.param   tc1nokit_m1=   2.5e-3
.param   tc2nokit_m1=  -4.0e-7
.param
+ nokit_m1_rs = 0.125
+ tc1nokit_via = 1.5m ; scale suffix
.param   tc2nokit_garbled=   3.0.94e-7

* coefficients given as params
.model nokit_res_params r tc1 = {tc1nokit_m1} tc2 = {tc2nokit_m1} rsh = {nokit_m1_rs} tref = 30

* numbers inline, continued, with the reference temperature as tnom
.model nokit_res_inline r (tc1=1.2e-3
+ tc2=5e-7 tnom=25)

* first-order only
.model nokit_res_via r tc1 = {tc1nokit_via} res = 2 tref = 30

* no coefficient at all
.model nokit_res_plain r rsh = 0.05

* garbled
.model nokit_res_garbled r tc1 = 3.1x9e-3 tc2 = 0 tref = 30
.model nokit_res_garbled_param r tc1 = 1e-3 tc2 = {tc2nokit_garbled} tref = 30
.model nokit_res_undefined r tc1 = {tc1nokit_none} tc2 = 0 tref = 30
.model nokit_res_expression r tc1 = {"tc1nokit_m1*2"} tc2 = 0 tref = 30
.model nokit_res_no_tref r tc1 = 1e-3 tc2 = 0
.model nokit_res_unreadable r tc1 1e-3 tref = 30
.model nokit_res_twice r tc1 = 1e-3 tref = 30
.model nokit_res_twice r tc1 = 2e-3 tref = 30
.model nokit_res_diode d is = 1e-14

* a model of a subcircuit and a commented one are not the layer's
* .model nokit_res_commented r tc1 = 1e-3 tref = 30
.subckt nokit_res_block a b
.model nokit_res_local r tc1 = 1e-3 tref = 30
r1 a b nokit_res_local r=1
.ends nokit_res_block
