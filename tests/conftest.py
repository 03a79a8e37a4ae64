def pytest_configure(config):
    config.addinivalue_line("markers", "built: needs the layouts that make layout leaves in build/gds")
