"""DIBAS's stages: each sized from the device tables and the coil model, and predicted from them."""
