"""elkloop: measurement code of the elkloop broadband LNA benches."""
