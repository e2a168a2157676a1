# ==============================================================================
# model    behavioural model of the gustapweight tap
# ==============================================================================

from .parameters import ParameterError
from .tap import Mismatch, ModelError, Tap
