import tomllib
from pathlib import Path

from aitlo8 import decks

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "aitlo8.toml"


def test_offline_configurations_list_the_blocks_of_the_whole_circuit_bench():
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    assert sorted(benches["tx400"]["cell"]) == sorted(decks.WHOLE_CIRCUIT_CELLS)
    assert decks.cell_list().count('"') == 2 * len(decks.WHOLE_CIRCUIT_CELLS)
