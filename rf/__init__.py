"""saulna's measurements: each module reads what one bench's ngspice deck wrote in its run
folder and prints the bench's figures as `name = number` lines.

    python3 -m rf.ac       zlog.raw, zband.raw   gain_db, s11_max_db, k_min, f_in_mhz
    python3 -m rf.noise    noise.raw, av.raw     nf_db
    python3 -m rf.tran     tran.raw              gain_db
    python3 -m rf.startup  startup.raw           t90_us
    python3 -m rf.idd      idd.raw               idd_ma

Each takes the run folder from --dir, else $SIGNOFF_DIR. The raw files are ngspice ASCII raw
(rf.raw reads them).

The records outside CI, each writing its page or files from runs it makes or names:

    python3 -m rf.two_tone      make two-tone      doc/two-tone.md, build/two-tone/results.json
    python3 -m rf.datasheet     make datasheet     doc/datasheet.md's generated parts, doc/curve_*.png
    python3 -m rf.touchstone    make touchstone    build/touchstone/saulna_CORNER.s2p
    python3 -m rf.package_sweep make package-sweep doc/package.md

(rf.trim and rf.board serve rf.datasheet: the trim record's runs, and the board's values read
from spice/board.spice.) The core's model and its bench are in model/.
"""

import os as _os

# One thread a run, as every simulation here: numpy's BLAS would otherwise start one a core
# for fits that take microseconds.
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_v, "1")

