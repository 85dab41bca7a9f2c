import io
from pathlib import Path

import docutils.core
import pytest

ROOT = Path(__file__).resolve().parents[1]
DOCUMENTS = [ROOT / "README.rst"] + sorted((ROOT / "doc").glob("*.rst"))


@pytest.mark.parametrize("document", DOCUMENTS, ids=lambda path: path.name)
def test_document_reads_without_warnings(document):
    warnings = io.StringIO()
    docutils.core.publish_doctree(document.read_text(), source_path=str(document),
                                  settings_overrides={"warning_stream": warnings, "report_level": 2,
                                                      "halt_level": 5})
    assert warnings.getvalue() == ""


def test_a_broken_document_is_reported(tmp_path):
    document = tmp_path / "broken.rst"
    document.write_text("Title\n=====\n\nThe peak of |Vgd| is 1.9 V.\n")
    warnings = io.StringIO()
    docutils.core.publish_doctree(document.read_text(), source_path=str(document),
                                  settings_overrides={"warning_stream": warnings, "report_level": 2,
                                                      "halt_level": 5})
    assert "Undefined substitution" in warnings.getvalue()
