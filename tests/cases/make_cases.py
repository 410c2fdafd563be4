# ------------------------------------------------------------------------------
# make_cases.py  writes the synthetic measurement test inputs
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# lock trace: control difference decaying from 13.3 mV with a 20-symbol time constant
# plus a +/- 0.2 mV pattern; with a 0.665 mV band the last symbol outside is 67
symbols = np.arange(200)
trace = 13.3e-3 * np.exp(-symbols / 20.0) + 0.2e-3 * np.where(symbols % 2, 1.0, -1.0)
np.savetxt(HERE / "lock_trace.csv", np.column_stack([symbols, trace]), delimiter=",",
           header="symbol,difference_v", comments="", fmt=["%d", "%.9e"])

# garbled trace: a cut row and a text field
(HERE / "garbled_trace.csv").write_text("symbol,difference_v\n0,1.0e-3\n1,\n2,abc\n")
