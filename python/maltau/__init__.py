"""maltau: excitatory synaptic input on SKY130."""
