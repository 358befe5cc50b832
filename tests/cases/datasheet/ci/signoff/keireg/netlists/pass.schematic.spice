* pass
