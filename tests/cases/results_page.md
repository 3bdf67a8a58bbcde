# Results

The figures come from the last clean-clone run.

<!-- results table: generated -->
| Row | Limit |
|---|---|
| stale | at least 1 dB |
<!-- end of results table -->

The drawn core passes DRC and LVS.
