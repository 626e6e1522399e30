"""Sampled loop model"""

from .evaluate import evaluate, load_parameters, phase_step
from .parameters import Parameters

__all__ = ["Parameters", "evaluate", "load_parameters", "phase_step"]
