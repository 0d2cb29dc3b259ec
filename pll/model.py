# The loop model's home is model/loop.py; this name stays for the benches that still import it
from model.loop import *  # noqa: F401,F403
from model.loop import _first_div, _spice  # noqa: F401
