import pytest

from fosgami.gm_curves import ModelError, netlist_files, read_model

HEADER = "# behavioural model against the extracted core\ncorner,temp_c,code,gm_model_us,gm_transistor_us,gm_lp_model_us,gm_lp_transistor_us\n"
ROWS = {
    "tt": [(-40, 18, 102.6, 102.7, 53.9, 54.0), (27, 18, 100.1, 100.2, 52.3, 52.2), (105, 18, 96.4, 96.3, 50.4, 50.5)],
    "ss_cold": [(-40, 11, 103.0, 103.1, 54.1, 54.2), (27, 11, 100.0, 100.1, 52.4, 52.5), (105, 11, 97.0, 97.2, 50.7, 50.6)],
    "ff_hot": [(-40, 22, 102.2, 102.1, 53.6, 53.7), (27, 22, 99.9, 99.8, 52.2, 52.3), (105, 22, 96.9, 96.8, 50.9, 51.0)],
}


def table(rows=ROWS):
    return HEADER + "".join(f"{corner},{temp},{code},{model},{transistor},{model_lp},{transistor_lp}\n"
                            for corner, lines in rows.items() for temp, code, model, transistor, model_lp, transistor_lp in lines)


def write(tmp_path, text):
    path = tmp_path / "model_temperature.csv"
    path.write_text(text)
    return path


def test_model_table_known_answer(tmp_path):
    model = read_model(write(tmp_path, table()))
    assert set(model) == {"tt", "ss_cold", "ff_hot"}
    assert model["ss_cold"] == (11, [(-40.0, 103.0), (27.0, 100.0), (105.0, 97.0)])
    assert model["ff_hot"][0] == 22
    low_power = read_model(write(tmp_path, table()), low_power=True)
    assert low_power["ss_cold"] == (11, [(-40.0, 54.1), (27.0, 52.4), (105.0, 50.7)])


def test_missing_model_table_names_the_file(tmp_path):
    with pytest.raises(ModelError, match="model_temperature.csv does not exist"):
        read_model(tmp_path / "model_temperature.csv")


@pytest.mark.parametrize("text, message", [
    (table().split("\n", 1)[1], "comment"),
    (table().replace("gm_model_us", "gm_us"), "header"),
    (HEADER, "no rows for tt"),
    (table().replace("tt,27,18,100.1", "tt,27,18,nan"), "out of range"),
    (table().replace("tt,27,18,100.1", "tt,27,18,-100.1"), "out of range"),
    (table().replace("tt,27,18,100.1", "tt,27,18,abc"), "do not hold a temperature"),
    (table().replace("tt,27,18,100.1", "tt,27,19,100.1"), "code 19 at tt"),
    (table().replace("tt,27,18,100.1,100.2,52.3,52.2", "tt,27,18,100.1,100.2"), "fields"),
    (table().replace("ss_cold,27", "ss,27"), "unknown corner"),
    (table().replace("tt,105,", "tt,0,"), "must rise"),
])
def test_garbled_model_table_fails(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        read_model(write(tmp_path, text))


def test_garbled_low_power_column_fails(tmp_path):
    path = write(tmp_path, table().replace("100.2,52.3,52.2", "100.2,abc,52.2"))
    assert read_model(path)["tt"][1][1] == (27.0, 100.1)
    with pytest.raises(ModelError, match="do not hold a temperature"):
        read_model(path, low_power=True)


def test_missing_netlists_fail(tmp_path):
    (tmp_path / "fosgami_core.spice").write_text("* core\n")
    with pytest.raises(FileNotFoundError, match="fosgami_out.schematic.spice"):
        netlist_files(tmp_path)
