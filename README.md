# cumgm

cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2, built from sg13_hv MOS devices on a 3.0 V to 3.6 V supply from −40 °C to 125 °C. A source-degenerated PMOS preamp with 12 dB of gain drives a third-order Gm-C lowpass, Butterworth at 0 dB boost. The lowpass's biquad adds a pair of symmetric real zeros at ±ω0/√k through three Gilbert-cell transconductors, so the high-frequency boost restores the sensor's field roll-off without moving the group delay. RANGE switches the corner between 10 MHz and 2.5 MHz, BOOST[3:0] sets k, and TRIM[2:0] centres the corner at each process corner.

```
                 VINP/VINN                 V1            V2            V3 = OUTP/OUTN
 INP/INN ─▶ preamp ─┬─▶ gm1 ─▶ (+) ─▶ C ──┬─▶ gm3 ─▶ C ──┬─▶ gm4 ─▶ (+) ─▶ C ──▶ 2 pF ADC
  (bridge)  12 dB   │          ▲  gmQ ◀───┤             │           ▲  gm5 ◀─┤
                    │          └── gm2 ◀──┼─────────────┘           │        │
                    │                     │                         │        │
                    └──── Gilbert ×3: −k·Vin + k·V1 + k·V2 ─────────┘        │
                                                                             │
 IREF, TRIM[2:0] ─▶ biasgen ─▶ trimmed slice bias, VCMF      CMFB at V1, V2, V3
 BOOST[3:0] ─────▶ boostctl ─▶ VCP, VCN (Gilbert steering)   capbank ×3 ◀── RANGE
```

## Results

The figures below come from `signoff run signoff/cumgm.toml` on the schematic, with estimated wire loads and junction areas. Nothing here comes from extracted layout or from the model yet. The run's own table is `build/signoff/cumgm/spec/table.md`.

| row | limit | result (schematic, tt) | other corners |
|---|---|---|---|
| 1 MHz gain from the bridge (function_tt, function) | 11 to 13 dB | 11.67 dB, code 4 | not measured |
| input noise at 1 MHz | at most 12 nV/√Hz | 11.18 nV/√Hz | not measured |
| output noise, 1 kHz to 20 MHz | at most 350 µVrms | 143 µVrms | not measured |
| IM3, 150 mVpp a tone at the output | at most −36 dBc | −38.0 dBc | not measured |
| −3 dB corner after trim, wide / narrow | within ±8 % | +2.3 % / +2.1 % | not measured |
| −3 dB corner over 10 mismatch samples | within ±8 % | −0.3 % to +3.8 % in 9 samples, 1 without an operating point | |
| peak above DC gain at BOOST 15, wide / narrow | at least 9 dB | 12.4 dB / 12.5 dB | not measured |
| group delay change, 0 against full boost, wide / narrow | at most 15 % | 1.0 % / 0.8 % | not measured |
| power | at most 10 mW | 8.18 mW | tt only |
| least phase margin of the loops | at least 45° | 64° | not measured |
| start-up settling | at most 50 µs | 13.1 µs | not measured |
| model against transistors | at most 0.5 dB | model not built | |
| Gilbert input / output capacitance change, BOOST 0 against 15 (own stretch rows) | at most 5 % | 3.0 % / 0.9 % | worst 3.5 % / 1.5 % |
| peak with the bridge held at +37.5 mV (own row) | at least 9 dB | 4.7 dB, missed | not measured |
| delay change with the bridge held at +37.5 mV (own row) | at most 15 % | 16.2 %, missed | not measured |
| DC gain change from BOOST 0 to 15 (own row) | within ±0.5 dB | −2.2 dB, missed | not measured |

At ss_hot, ss_cold and ff_cold the channel's operating point does not converge yet, so those corners give no figures; `doc/design_notes.md` says what was tried. The Gilbert capacitance rows are taken on the cell alone, which converges at every corner.

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failing item is on the pending list. The items not met or not built yet are in `signoff/pending`, which CI prints.

## Getting started

```
make sim
make test
```

`make sim CORNER=tt RANGE=wide BOOST=max` runs AC, .noise and a two-tone transient of the whole channel with the field roll-off on, and leaves its plots in `build/sim/`. `make test` builds the leaf netlists and runs the project's own tests. `make blocks` runs each leaf's own testbench with its next stage as load (results in `doc/block_runs.md`), and `make signoff` runs the sign-off. The decks that cover the design review are described in `doc/review_runs.md`.

The project needs these tools, which must be on the PATH:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only SIGNOFF PASS on its last line is signed off |
| ngspice 45 | every bench |
| xschem | netlists the leaf cells at build |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | models and symbols |
| tclsh 8.6 with tcllib, gnuplot | scripts, tests and plots |

## Ports

| port | direction | level |
|---|---|---|
| AVDD, AVSS | supply | 3.0 V to 3.6 V |
| INP, INN | input | bridge outputs, CM 0.6 ± 0.05 V, at most 75 mVpp differential |
| OUTP, OUTN | output | CM at AVDD/2, at most 300 mVpp differential, 2 pF to AVSS each |
| IREF | input | 10 µA into the pin |
| TRIM0, TRIM1, TRIM2 | input | static, 0 or AVDD; code 0 gives the lowest corner |
| RANGE | input | 0 for 10 MHz, 1 for 2.5 MHz |
| BOOST0 to BOOST3 | input | 0 for 0 dB boost, 15 for full boost |

## Trim

Every bench finds its own code. It sweeps TRIM over the eight codes in both ranges at 0 dB boost and keeps the code whose worse error against 10 MHz and 2.5 MHz is least. Each code step scales every gmcell and Gilbert cell by 1.106: TRIM[0] raises the slice current by 1.223, and TRIM[1] and TRIM[2] switch in slices of 0.223 and 0.496 of the base width, with a third slice of 0.110 behind two series switches for the cross term.

## Files

| folder | contents |
|---|---|
| `cells/` | the leaf schematics (xschem), `filter.sp` and `cumgm.sp` |
| `benches/` | the ngspice testbenches, their fixture and the IM3 script |
| `benches/review/` | the decks that cover the design review's findings |
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | the deck runner for `make sim` |
| `tests/` | the measurement tests, their cases and fixtures |
| `doc/` | design notes, the design review table and plots |
