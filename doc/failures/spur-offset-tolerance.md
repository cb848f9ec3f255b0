# Static offset search wandered at reltol=1e-4

The spur bench finds the FB delay at which the pump's net charge per reference cycle is zero by the secant method on short runs of the transistor PFD, pump, bias and filter. In the first runs at tt, with reltol=1e-4 and a 100 ps step cap, the search wandered between 33.9 and 36.9 ps. It did not settle to 0.05 ps in seven runs, nor to 0.5 ps in six.
Four runs at FB delays of 34 to 37 ps in 1 ps steps showed why. At reltol=1e-4, even with a 20 ps step cap, the charge per cycle rose by 0.004, 0.014 and 0.023 fC from one step to the next, where the pump current of 20.6 uA gives about 0.021 fC per ps, and it differed by up to 0.006 fC between cycles of the same run.
At reltol=1e-5 the same delays stepped by 0.020 to 0.023 fC and the cycles agreed within about 0.001 fC. At reltol=1e-6, which took 60 percent more CPU time, the zero moved by only 0.4 ps (38.8 against 39.2 ps).
The pump decks now run at reltol=1e-5. The search averages the last two cycles of a run and stops when a step is under 0.5 ps, and it settles in four runs at tt, slow and fast.
