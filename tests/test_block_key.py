import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import block_params  # noqa: E402

HEADER = "* typ\n.lib models.lib mos_tt\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.2\n"
NETLIST = "* cells of bench model\n.subckt inv a y vdd vss\nmn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"


def test_comments_and_input_level_do_not_count():
    key = block_params.block_key(HEADER, NETLIST, 1)
    other = HEADER.replace("* typ", "* typ dcin=-0.5") + ".param dcin=-0.5\n"
    assert block_params.block_key(other, NETLIST.replace("bench model", "bench dc"), 1) == key


def test_corner_device_and_seed_count():
    key = block_params.block_key(HEADER, NETLIST, 1)
    assert block_params.block_key(HEADER.replace("mos_tt", "mos_ss"), NETLIST, 1) != key
    assert block_params.block_key(HEADER.replace("seed=1", "seed=2"), NETLIST, 1) != key
    assert block_params.block_key(HEADER, NETLIST.replace("w=1u", "w=2u"), 1) != key
    assert block_params.block_key(HEADER, NETLIST, 2) != key
