def pytest_configure(config):
    config.addinivalue_line("markers", "drc: runs the kit's KLayout DRC deck, seconds a run")
