Model records
=============

Every file in this folder is generated; none is edited by hand.

- ``load_sweep.csv``, ``vin_sweep.csv``, ``time_sweep.csv`` and their PNG plots are written by
  ``make model-sweeps`` (``python -m firkick.model_run``) from the parameters that
  ``make model-params`` fits at typical, slow_cold and fast_hot, Vin 0.30 V, on the extracted
  booster and pump. They are model figures.
- ``transistor_pce.txt`` is written by ``make pce-transistor`` from the ``pce`` testbench: the
  whole circuit at typical, 27 C, Vin 0.30 V, settled into the model's best load (extracted
  booster and pump).

An empty cell in ``time_sweep.csv`` or ``vin_sweep.csv`` is a run in which OUT never reached
0.55 V within its time.
