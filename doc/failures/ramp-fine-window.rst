Ramp model refused a trained delay code
=======================================

The ramp model was tried on the tt long-route pulse set at 0 °C and 0.735 V with the codes that the logic trained on it. It stopped before the first step, reporting that the trained delay code 87 had errors in the model and so no error-free window.

Cause. The tracking window probes the error counts at the trained code plus and minus half the fine search's error-free run and two codes more, so the model rebuilds that run at the start. It took the run through the even code nearest the trained code. The logic centres its delay in the middle of its run, which is an odd code here, and code 86 lies at the run's edge, where the model counts one error in a 256-symbol window.

Fix. The model takes the error-free run of even codes that holds the trained code, or the one nearest it, and halves its length.
