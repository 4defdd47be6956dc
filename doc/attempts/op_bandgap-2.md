# op_bandgap, attempt 2

Change: the same nets with other values, in scratch copies of the op bench's run folders of commit 8238b22 with only the nodeset lines changed. The values were the fast corner's own, the typical corner's, and every value moved from its slow towards its fast value by one fraction, in steps of 0.025 up to 0.65 and of 0.1 up to 0.9. Groups of nets (the core's, N1, the start-up's, GATE alone) were also moved to the other corner's values one at a time.

Figure: the fast corner's values converged at fast by dynamic gmin stepping and fell back at typical and slow. The typical corner's values fell back at fast. Of the fractions, 0.075 and 0.6 converged at fast, and both fell back at slow. Moving any one group made the op fall back at the corner it started from. No nodesets at all fell back at fast.

Verdict: missed. No set converged at fast and slow together.
