Model agreement at ss
=====================

The row compares the noiseless model eye with the transistor lane's eye on the same bits, each
slicer at its own best phase (``eye_error_pct``, at most 20%). Since the lane bench runs on the
logic's own time line, both bursts are judged and both give the agreement.

Finding
-------

``signoff sim signoff/lane.toml lane --corner ss`` on the netlists with the light flip-flop's y
keeper gave 20.26%: a model eye of 263.4 mV against 219.0 mV on transistors, with trained codes
deskew 11, duty 16 and dcc 7. The record of that run, read again with ``benches/lane.py --reuse
--codes 64,64,7,11,16``, shows where the two part.

* The even slicer's samples are within 1% of the model's on average in both bursts, the odd
  slicer's are 3 to 6% below it, and down to 18% below it on a lone one after a run of zeros
  (bits 157, 163 and 169 of the stream, in the first burst).
* At the transmit pads the data crossings lie about 57.7 ps apart on one side of the 125 ps clock
  and 67.3 ps on the other at ss (about 60.2 and 64.8 ps at tt), so one slicer's bits are short.
  The model's UIs are all equal.
* The first burst alone gives 19.8% and the wake's 78 judged decisions alone 4.8%. Before the
  bench ran on the logic's time line only the wake was judged, and the clean-clone CI of commit
  0b195ae gave 18.1%, with dcc 8 and duty 14. On the same plant figures the logic and plant before
  the park framing train dcc 8 and duty 14 at ss, and those with it dcc 7 and duty 16.

No repair has been tried yet. The row stands in ``signoff/pending`` as ``lane:spec:agreement``.
