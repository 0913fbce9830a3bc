# nakiva_bias

The bias cell turns IREF, a 10 uA current that the IP sinks, into one 10 uA current for each
block. IREF feeds the NMOS diode MN0, MN1 copies it into the PMOS diode MP0, and MP1 to MP6
source it into the IB pins of S1, S2, S3, A1, A2 and the buffer. Each block sinks its IB
through its own NMOS diode. There is no loop and no start-up circuit.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V, ground |
| IREF | input | 10 uA sunk by the cell |
| IB_S1, IB_S2, IB_S3, IB_A1, IB_A2, IB_BUF | output | 10 uA sourced into each block |

Every device is 4 um long, so the copies keep their current over the spread of the IB pins'
voltages, which run from about 0.6 V (the buffer) to 2.2 V (a stage). The NMOS pair runs
at 5 uA per square and the PMOS at 1.7 uA per square, both near gm/ID 6. An error common to
all the IB currents scales every block's currents together, so it moves gains by the change
in gm only and does not move any common mode, since each stage's load drop and its replicas
scale alike. Each IB route carries an estimated 20 fF of wire.

| corner | IB into S1 | IB into A1 | IB into the buffer | IB_S1 pin | IB_BUF pin |
|---|---|---|---|---|---|
| tt | 10.45 uA | 10.47 uA | 10.47 uA | 2.07 V | 0.72 V |
| ss_cold | 10.34 uA | 10.38 uA | 10.38 uA | 2.23 V | 0.82 V |
| ff_hot | 10.55 uA | 10.57 uA | 10.57 uA | 1.90 V | 0.63 V |

These are operating points of the whole chain at code 27 (schematic), from
`python3 benches/run_deck.py` on a deck that loads the chain as the cm bench does and prints
the output devices' currents. The 4 % above 10 uA is the bench's 10 MOhm in parallel with
IREF (0.24 uA) and MN1's higher drain voltage than MN0's.

Not yet simulated: mismatch between the outputs, and noise of the bias on its own.
