<!-- Written by emchar (src/tools/emchar.cpp) from cells/em_conb_1.toml and the decks named below; do not edit. -->
# em_conb_1

Constant high and low outputs. The cell is 3.2844 um2, from its LEF abstract.

## Pins

| Pin | Direction | Function |
|---|---|---|
| HI | output | 1 |
| LO | output | 0 |
| VPWR | supply | primary_power |
| VGND | supply | primary_ground |
| VPB | supply | nwell |
| VNB | supply | pwell |

## Corners

| Corner | Conditions | Deck |
|---|---|---|
| tt | tt, 1.8 V, 25 C | build/char/tt/em_conb_1/deck.sp |
| ss | ss, 1.6 V, 100 C | build/char/ss/em_conb_1/deck.sp |

Every figure below was measured by emchar in the deck of its corner, on the netlist that `signoff extract` wrote, when `make lib` last ran.

## Power and delay

No output of the cell ever switches, so it has no delay, no switching energy and no PDP, EDP or PEP. Its power is its leakage.

## Leakage

Power drawn from the supplies with the inputs held, each output at its level.

| Inputs | tt (nW) | ss (nW) |
|---|---:|---:|
| (no inputs) | 5.699e-08 | 1.110e-08 |
