"""Link model and measurements of the Maywake read-path receiver."""

UI = 62.5e-12
BIT_RATE = 16e9
