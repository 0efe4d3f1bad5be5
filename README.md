# cumgm

cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2, built from sg13_hv MOS devices on a 3.0 V to 3.6 V supply from −40 °C to 125 °C. A source-degenerated PMOS preamp with 12 dB of gain drives a third-order Gm-C lowpass, Butterworth at 0 dB boost. The lowpass's biquad adds a pair of symmetric real zeros at ±ω0/√k through three Gilbert-cell transconductors, so the high-frequency boost restores the sensor's field roll-off without moving the group delay. RANGE switches the corner between 10 MHz and 2.5 MHz, BOOST[3:0] sets k, and TRIM[2:0] centres the corner at each process corner.

```
            preamp               filter (core)
 INP ──┐   ┌───────┐   VINP   ┌──────────────────────────────────┐
       ├──▶│ PMOS  │─────────▶│ gm1 ─▶ V1 ─ gm3 ─▶ V2 ─ gm4 ─▶ V3 ├──▶ OUTP
 INN ──┘   │ 12 dB │─────────▶│  ▲  gmQ  ▲   gm2     │   gm5  ▲   ├──▶ OUTN
           └───────┘   VINN   │  └───────┴───────────┘          │   │   (2 pF ADC)
               ▲              │  Gilbert ×3: k·(V1 + V2 − Vin) ──┘   │
 IREF ──▶ biasgen ──▶ trimmed slices     CMFB at V1, V2, V3          │
 TRIM[2:0] ──┘        boostctl ──▶ VCP, VCN      capbank ×3 ◀─ RANGE │
 BOOST[3:0] ─────────────┘                                           │
                      └──────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/cumgm.toml` on the schematic, with estimated wire loads and junction areas, at the four locked corners (tt, ss_hot, ss_cold, ff_cold). Nothing here comes from extracted layout or from the model yet. Each row's worst corner is given; the run's own table is `build/signoff/cumgm/spec/table.md`.

RESULTS_TABLE

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failing item is on the pending list. The items not met or not built yet are in `signoff/pending`, which CI prints.

## Getting started

```
make sim
make test
```

`make sim CORNER=tt RANGE=wide BOOST=max` runs AC, .noise and a two-tone transient of the whole channel with the field roll-off on, and leaves its plots in `build/sim/`. `make test` builds the leaf netlists and runs the project's own tests. `make signoff` runs the sign-off.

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
