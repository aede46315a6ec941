import pytest

from dapsim import kit


def pytest_configure(config):
    # One clear refusal up front, instead of a KitError in every test that reaches the kit.
    try:
        kit.check_pdk()
    except kit.KitError as error:
        raise pytest.UsageError(str(error)) from None
