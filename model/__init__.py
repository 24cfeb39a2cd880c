"""Phase-domain model of virga-synth."""
