# a skipped case counts as failed, as tests/run does for tcltest
def pytest_sessionfinish(session, exitstatus):
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    if exitstatus == 0 and reporter is not None and reporter.stats.get("skipped"):
        reporter.ensure_newline()
        reporter.write_line(f"{len(reporter.stats['skipped'])} skipped, which counts as failed")
        session.exitstatus = 1
