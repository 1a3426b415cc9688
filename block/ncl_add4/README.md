# ncl_add4 — a 4-bit dual-rail NCL adder in two pipeline stages (ihp-sg13g2)

It computes `{co, s3 s2 s1 s0} = a3..a0 + b3..b0 + ci`. Every bit is dual-rail: `x_d1` high is DATA1,
`x_d0` high is DATA0, both low is NULL. The handshake is 4-phase. `ko` tells the producer what to send
next: 1 asks for DATA, 0 asks for NULL. `ki` is the consumer's answer in the same sense. `rst` (high)
resets every register to NULL.

The instance counts are those of `ncl_add4.v` at commit d25f02c, the last that changed it
(`grep -c 'zith_th22n_1 r0_' ncl_add4.v` gives register 0's 18):

| part | cells | what it does |
|---|---|---|
| register 0 `r0_*` | 18 zith_th22n_1 | a, b, ci; A = data rail, B = ko1, RST = rst |
| stage 1 `fa0_* fa1_*` | TH23 carries, TH34w2 sums | bits 0 and 1 |
| register 1 `r1_*` | 14 zith_th22n_1 | s0, s1, carry c2, a2..a3, b2..b3; B = ko2 |
| stage 2 `fa2_* fa3_*` | as stage 1 | bits 2 and 3 |
| register 2 `r2_*` | 10 zith_th22n_1 | s0..s3, co; B = ki |
| completion `cd<k>_*` | or2 per bit, a zith_th22_1 tree, inverter | ko (register 0), ko1 (register 1), ko2 (register 2) |

Each full-adder bit is the NCL full adder from threshold gates:
- the carry rails are `co_d1 = TH23(a_d1, b_d1, c_d1)` and `co_d0 = TH23(a_d0, b_d0, c_d0)` (zith_th23_1);
- each sum rail is a TH34w2 with the other carry rail at weight 2, `s_d1 = TH34w2(co_d0; a_d1, b_d1, c_d1)`.
  The kit has no TH34w2, so it is built as a user would:
  - set term `set_n = !(a·b·c + co_d0·(a+b+c))`: zith_a32oi_1, with the OR from sg13g2_or3_1;
  - hold term `hold_n = !((co_d0 + a+b+c)·s)`: sg13g2_o21ai_1, with the sum fed back;
  - output `s = nand2(set_n, hold_n)`.

  zith_a32oi_1 is the gate this function needs: the kit's way is and3 + a21oi.

Files:
- `ncl_add4.v`: the netlist (flat, 124 instances);
- `ncl_add4_tb.v`: the Icarus testbench. It runs all 512 (a, b, ci) tokens as DATA/NULL waves through
  the Verilog models and checks every sum, the rails, and at most two tokens in flight
  (tests/test_09_block_ncl_sim.py);
- `loops.json`: the loop-closing pins for the timing view:
  - the acknowledge inputs of registers 0 and 1 (closed by ko1 and ko2);
  - the B1 hold input of each sum gate;
- `config.mk`, `constraint.sdc`: ORFS with our LEF, GDS and Liberty. The SDC holds the port environment
  only; the budgets are spec/sdc.json's and apply on the loop-free view (zith.loopfree).

Run it with `python -m zith.block ncl_add4 build/block/<run>`. Add `--variant kit_built` for the same
netlist with every zith cell replaced by its kit-built equivalent (cells/<cell>/cell.json).
