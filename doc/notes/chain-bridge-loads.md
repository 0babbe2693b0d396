# chain_cal: unloaded bridge outputs

The first calibration deck of the chain bench left the controller's outputs that no device uses (tap enables, DAC bits, far-end codes read only by B sources) unloaded. The operating point then stopped on a singular matrix at lqf4 and the transient never started. Each such output now carries 1 Mohm to ground, which loads the bridge by under 2 uA.
