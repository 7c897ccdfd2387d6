import sys

from .benches import main
from .environment import BenchError
from .duty import PulseError
from .ngspice import SimulationError
from .trim import TrimError
from .waveform import WaveformError

try:
    sys.exit(main())
except (BenchError, SimulationError, TrimError, WaveformError, PulseError, KeyError, ValueError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
