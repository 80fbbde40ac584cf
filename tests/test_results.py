from ocaqps import results


def test_model_error_is_listed_by_corner():
    values = {"model_match_corners": [
        {"where": "tt", "value": "0.1264", "netlist": "schematic"},
        {"where": "ss_cold", "value": "0.1424", "netlist": "schematic"},
        {"where": "ff_hot", "value": "", "netlist": "schematic"}]}
    lines = results.model_error_table(values).splitlines()
    assert lines[2:] == ["| ff_hot | not measured | schematic |", "| ss_cold | 0.1424 | schematic |",
                         "| tt | 0.1264 | schematic |"]


def test_model_error_without_its_row_says_so():
    assert "No run" in results.model_error_table({})
