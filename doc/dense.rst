Dense input set
===============

.. Written by tools/dense.py --report from the logs of make dense on commit 8fe2f97; do not edit.

The whole converter, with the extracted stage and the logic in Icarus, converts the dense input set
(tests/cases/dense_inputs.txt) at the slow corners at the code that the trim procedure chooses, and the
real-number model converts the same inputs at the same code. A fallback is a rerun at a tighter
tolerance after a timestep too small.

ss_cold, trim code 19
---------------------

Worst error 1 LSB, worst model difference 1 LSB, 0 fallbacks,
44.7 CPU-minutes for the 24 conversions.

=========  =====  ====  =====  =====  ============
input (V)  ideal  code  error  model  model - code
=========  =====  ====  =====  =====  ============
-0.4990    1      0     -1     0      +0
-0.4945    5      5     +0     5      +0
-0.4100    92     92    +0     91     -1
-0.3300    174    174   +0     173    -1
-0.2480    258    258   +0     257    -1
-0.1700    337    337   +0     337    +0
-0.0850    424    424   +0     424    +0
+0.0770    590    590   +0     590    +0
+0.2110    728    728   +0     728    +0
+0.3400    860    860   +0     860    +0
+0.4935    1017   1017  +0     1017   +0
+0.4990    1022   1023  +1     1023   +0
-0.1259    383    383   +0     383    +0
-0.1253    383    383   +0     383    +0
-0.1247    384    384   +0     384    +0
-0.1241    384    384   +0     384    +0
+0.1241    639    639   +0     639    +0
+0.1247    639    639   +0     639    +0
+0.1253    640    640   +0     640    +0
+0.1259    640    640   +0     640    +0
-0.3128    191    191   +0     191    +0
-0.0623    448    448   +0     448    +0
+0.0627    576    576   +0     576    +0
+0.1878    704    704   +0     704    +0
=========  =====  ====  =====  =====  ============

ss_hot, trim code 17
--------------------

Worst error 1 LSB, worst model difference 1 LSB, 0 fallbacks,
43.4 CPU-minutes for the 24 conversions.

=========  =====  ====  =====  =====  ============
input (V)  ideal  code  error  model  model - code
=========  =====  ====  =====  =====  ============
-0.4990    1      1     +0     1      +0
-0.4945    5      6     +1     6      +0
-0.4100    92     92    +0     92     +0
-0.3300    174    174   +0     174    +0
-0.2480    258    258   +0     258    +0
-0.1700    337    338   +1     338    +0
-0.0850    424    425   +1     425    +0
+0.0770    590    590   +0     590    +0
+0.2110    728    727   -1     727    +0
+0.3400    860    859   -1     859    +0
+0.4935    1017   1016  -1     1016   +0
+0.4990    1022   1022  +0     1022   +0
-0.1259    383    383   +0     383    +0
-0.1253    383    383   +0     383    +0
-0.1247    384    384   +0     384    +0
-0.1241    384    385   +1     385    +0
+0.1241    639    638   -1     638    +0
+0.1247    639    639   +0     639    +0
+0.1253    640    640   +0     639    -1
+0.1259    640    640   +0     640    +0
-0.3128    191    192   +1     192    +0
-0.0623    448    448   +0     448    +0
+0.0627    576    576   +0     576    +0
+0.1878    704    703   -1     703    +0
=========  =====  ====  =====  =====  ============

Tolerance at tt
---------------

8 inputs at code 17, in one deck at the deck's reltol 2e-3 and in one at the sign-off's 1e-4.
A level is the differential output 1 ns before the latches' input plates open, at each of the ten
decisions of a conversion. The table gives the change of the held input between the two tolerances,
and the largest change of a level divided by 2 for every cycle before it, up to the first decision
that differs. 0 of 8 codes differ; both decks took 50.3 CPU-minutes together.

=========  ============  ============  ===============  ===================  ===========  =====================
input (V)  code at 2e-3  code at 1e-4  held input (uV)  input-referred (uV)  at decision  decisions that differ
=========  ============  ============  ===============  ===================  ===========  =====================
-0.4990    1             1             28               94                   10           0
-0.4945    6             6             14               83                   10           0
-0.2480    258           258           4                6                    3            0
+0.4935    1016          1016          28               88                   10           0
+0.4990    1022          1022          44               102                  10           0
-0.1253    383           383           1                14                   10           0
+0.1253    639           639           3                11                   3            0
+0.0627    575           575           1                6                    4            0
=========  ============  ============  ===============  ===================  ===========  =====================
