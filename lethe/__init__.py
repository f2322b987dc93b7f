"""lethe-readout: measurement and model code for the column channel."""
